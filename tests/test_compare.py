import pytest

from atslice.characterise.spice import Corner
from atslice.compare import CONSTRAINT_POINT, flop_figures, table_at
from atslice.liberty import LibertyError, library_text, read
from test_sequential import flop_result

TT = Corner("tt", "tt", 1.2, 25, "typ", "typ")
CELL = "atslice_tsdff_1"


def written(tmp_path, result):
    path = tmp_path / "flop.lib"
    path.write_text(library_text(TT, [result], {CELL: 94.35}))
    return read(path)


def test_table_is_bilinear_between_points(tmp_path):
    library = written(tmp_path, flop_result())
    # cell_rise is 0.4 (1 + 0.1 i + 0.2 j) on slews 0.02, 0.2 and loads 0.005, 0.04
    value = table_at(library, CELL, "Q", "rising_edge", "cell_rise", 0.11, 0.0225)
    assert value == pytest.approx(0.4 * (1 + 0.05 + 0.1))


@pytest.mark.parametrize("slew", [0.019, 0.201])
def test_point_just_outside_the_table_fails(tmp_path, slew):
    library = written(tmp_path, flop_result())
    with pytest.raises(LibertyError, match="outside the index"):
        table_at(library, CELL, "Q", "rising_edge", "cell_rise", slew, 0.01)


def test_missing_table_fails(tmp_path):
    library = written(tmp_path, flop_result())
    with pytest.raises(LibertyError, match="no cell_rise of hold_rising on DP"):
        table_at(library, CELL, "DP", "hold_rising", "cell_rise", 0.1, 0.1)


@pytest.mark.parametrize("slower", ["DP", "DN"])
def test_setup_is_the_worse_pin_and_edge_in_either_order(tmp_path, slower):
    result = flop_result()
    for item in result["constraints"]:
        if item["kind"] == "setup" and item["pin"] == slower:
            item["fall"] = [[value * 2 for value in line] for line in item["fall"]]
    _, (setup, hold) = flop_figures(written(tmp_path, result), CELL, ("DP", "DN"))
    # the doubled fall, 0.24 (1 + 0.1 u + 0.2 u), beats every rise, 0.15 (1 + 0.1 u + 0.2 u)
    u = (CONSTRAINT_POINT[0] - 0.02) / (0.6 - 0.02)
    assert setup == pytest.approx(0.24 * (1 + 0.3 * u))
    assert hold == pytest.approx(0.15 * (1 + 0.3 * u))
