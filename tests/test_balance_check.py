import pytest

from atslice.balance import (AGREEMENT_PCT, LIMIT_PCT, BalanceError, StateArc, agrees, balanced,
                             imbalance_pct, side_state, worst_point)

SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4]
LOADS = [0.005, 0.01, 0.02, 0.03, 0.04]


def pair_at(share):
    """Rise and fall whose difference is `share` percent of their mean."""
    fall = 1.0
    return fall * (200 + share) / (200 - share), fall


def arc_with(points):
    rise = [[1.0] * len(LOADS) for _ in SLEWS]
    fall = [[1.0] * len(LOADS) for _ in SLEWS]
    for (i, j), (r, f) in points.items():
        rise[i][j], fall[i][j] = r, f
    return StateArc("cell", "A", "X", "B", "positive_unate", SLEWS, LOADS, rise, fall)


def test_limit_holds_up_to_ten_percent():
    assert balanced(*pair_at(LIMIT_PCT - 0.01))
    assert not balanced(*pair_at(LIMIT_PCT + 0.01))


def test_limit_is_symmetric_in_rise_and_fall():
    rise, fall = pair_at(LIMIT_PCT + 0.01)
    assert not balanced(fall, rise)
    assert imbalance_pct(rise, fall) == pytest.approx(imbalance_pct(fall, rise))


def test_share_is_of_the_mean():
    # 1.1 against 1.0 is 9.52% of the mean, not 10% of the fall
    assert imbalance_pct(1.1, 1.0) == pytest.approx(9.5238, abs=1e-3)


def test_non_positive_delay_fails():
    with pytest.raises(BalanceError):
        imbalance_pct(0.0, 1.0)
    with pytest.raises(BalanceError):
        imbalance_pct(1.0, -0.1)


@pytest.mark.parametrize("order", [((1, 1), (3, 4)), ((3, 4), (1, 1))])
def test_worst_point_in_either_order(order):
    larger, smaller = order
    arc = arc_with({larger: pair_at(8.0), smaller: pair_at(3.0)})
    i, j, share = worst_point(arc)
    assert (i, j) == larger and share == pytest.approx(8.0)


def test_worst_point_ignores_points_outside_the_box():
    arc = arc_with({(4, 4): pair_at(40.0), (0, 0): pair_at(2.0)})
    assert worst_point(arc)[:2] == (0, 0)


def test_agreement_limit():
    assert agrees(1.0 + AGREEMENT_PCT / 100 - 1e-4, 1.0)
    assert not agrees(1.0 + AGREEMENT_PCT / 100 + 1e-4, 1.0)
    assert not agrees(1.0 - AGREEMENT_PCT / 100 - 1e-4, 1.0)


def test_swapped_tables_fail_agreement():
    # a 5% imbalance whose rise and fall are exchanged is 5% off each run
    rise, fall = pair_at(5.0)
    assert not agrees(fall, rise) and not agrees(rise, fall)


def test_side_state_reads_conjunctions():
    assert side_state("A&!C") == {"A": 1, "C": 0}
    assert side_state("!B") == {"B": 0}
    assert side_state("") == {}


@pytest.mark.parametrize("garbled", ["A|C", "A&&C", "!", "A&!"])
def test_side_state_refuses_other_forms(garbled):
    with pytest.raises(BalanceError):
        side_state(garbled)


def test_interpolation_is_exact_on_a_plane():
    rise = [[1.0 + 2 * s + 3 * l for l in LOADS] for s in SLEWS]
    arc = StateArc("cell", "A", "X", "", "positive_unate", SLEWS, LOADS, rise, rise)
    from atslice.balance import interpolate
    assert interpolate(arc, rise, 0.15, 0.025) == pytest.approx(1.0 + 0.3 + 0.075)
    assert interpolate(arc, rise, 0.4, 0.04) == pytest.approx(1.0 + 0.8 + 0.12)


def test_interpolation_outside_the_table_fails():
    from atslice.balance import interpolate
    arc = arc_with({})
    with pytest.raises(BalanceError, match="slew 0.5 is outside"):
        interpolate(arc, arc.rise, 0.5, 0.01)
    with pytest.raises(BalanceError, match="load 0.001 is outside"):
        interpolate(arc, arc.rise, 0.1, 0.001)


@pytest.mark.parametrize("order", [((1, 1), (3, 4)), ((3, 4), (1, 1))])
def test_worst_on_grid_in_either_order(order):
    from atslice.balance import worst_on_grid
    larger, smaller = order
    arc = arc_with({larger: pair_at(8.0), smaller: pair_at(3.0)})
    slew, load, share = worst_on_grid(arc, SLEWS, LOADS)
    assert (slew, load) == (SLEWS[larger[0]], LOADS[larger[1]]) and share == pytest.approx(8.0)


@pytest.mark.parametrize("order", [0, 1])
def test_report_names_the_worse_arc_in_either_order(tmp_path, order):
    from atslice.balance import report
    from atslice.characterise.spice import Corner
    from atslice.liberty import library_text, read
    from test_liberty import state, xor_result

    result = xor_result()
    result["slews"], result["loads"] = [0.02, 0.2], [0.005, 0.04]
    worse = state("!B", "positive_unate", 0.12, 0.1)
    better = state("B", "negative_unate", 0.1, 0.101)
    result["arcs"][:2] = [worse, better] if order == 0 else [better, worse]
    path = tmp_path / "tt.lib"
    path.write_text(library_text(Corner("tt", "tt", 1.2, 25, "typ", "typ"), [result], {"atslice_xor2_1": 14.5}))
    rows = report({"tt": read(path)}, {}, ["atslice_xor2_1"], ([0.02, 0.2], [0.005, 0.04]))
    assert "| A->X when !B | tt |" in rows[2]
