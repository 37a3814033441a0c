"""Balance invariant on the Liberty just built, with direct ngspice runs at each worst point."""

import pytest

from atslice.balance import (AGREEMENT_PCT, EXEMPT, LIMIT_PCT, agrees, balanced, direct_runs,
                             imbalance_pct, state_arcs, worst_point)
from atslice.characterise.spice import load_corners
from atslice.liberty import library_name, read, values_of
from atslice.logic import FUNCTIONS, arcs
from atslice.tables import ROOT

BUILT = ROOT / "build" / "lib"
RUNS = ROOT / "build" / "balance"
CORNERS = load_corners()

# Listed misses: arcs that do not meet the limit yet. Each stays on
# signoff/pending under plan:spec:balance until it is met.
MISSES = {}


def cases(direct=False):
    found = []
    for cell in sorted(FUNCTIONS):
        if EXEMPT.search(cell):
            continue
        for arc in arcs(FUNCTIONS[cell]):
            for corner in CORNERS:
                key = (corner, cell, arc.input, arc.output, arc.when)
                missed = key in MISSES
                marks = [pytest.mark.xfail(reason=MISSES[key], strict=True)] if missed else []
                found.append(pytest.param(key, id=f"{corner}-{cell}-{arc.input}-{arc.output}-{arc.when}",
                                          marks=marks))
    return found


@pytest.fixture(scope="module")
def libraries():
    return {name: read(BUILT / f"{library_name(corner)}.lib") for name, corner in CORNERS.items()}


def find_arc(libraries, key):
    corner, cell, related, output, when = key
    matches = [arc for arc in state_arcs(libraries[corner], cell)
               if arc.related == related and arc.output == output and arc.when == when]
    assert len(matches) == 1, (f"{cell} at {corner}: {len(matches)} Liberty groups for {related}->{output} "
                               f"when {when}")
    return matches[0]


@pytest.fixture(scope="module")
def direct(request, libraries):
    """Direct runs at the worst point of each state arc that a selected test asks for, at once on the pool."""
    keys = []
    for item in request.session.items:
        params = getattr(getattr(item, "callspec", None), "params", {})
        if "direct" in getattr(item, "fixturenames", ()) and "key" in params and params["key"] not in keys:
            keys.append(params["key"])
    points = []
    for key in keys:
        arc = find_arc(libraries, key)
        i, j, _ = worst_point(arc)
        points.append((key, arc, CORNERS[key[0]], i, j))
    found = direct_runs(points, RUNS)
    return {key: (arc, i, j, found[key]) for key, arc, _, i, j in points}


@pytest.mark.parametrize("key", cases())
def test_liberty_balance(libraries, key):
    arc = find_arc(libraries, key)
    i, j, share = worst_point(arc)
    assert share <= LIMIT_PCT, (f"{arc.name} at {key[0]}: rise {arc.rise[i][j]:.4f} ns, fall "
                                f"{arc.fall[i][j]:.4f} ns at slew {arc.slews[i]} ns, load {arc.loads[j]} pF "
                                f"differ by {share:.1f}% of their mean")


@pytest.mark.parametrize("key", cases(direct=True))
def test_direct_balance(direct, key):
    arc, i, j, (rise, fall) = direct[key]
    assert balanced(rise, fall), (f"{arc.name} at {key[0]}: direct run gives rise {rise:.4f} ns, fall "
                                  f"{fall:.4f} ns ({imbalance_pct(rise, fall):.1f}%) at slew "
                                  f"{arc.slews[i]} ns, load {arc.loads[j]} pF")


# agreement holds for every arc, balanced or not, so no miss is marked here
@pytest.mark.parametrize("key", [pytest.param(case.values[0], id=case.id) for case in cases()])
def test_liberty_agrees_with_direct_run(direct, key):
    arc, i, j, (rise, fall) = direct[key]
    for edge, table, measured in (("rise", arc.rise[i][j], rise), ("fall", arc.fall[i][j], fall)):
        assert agrees(table, measured), (f"{arc.name} at {key[0]}: Liberty {edge} {table:.4f} ns differs "
                                         f"from the direct run {measured:.4f} ns by more than "
                                         f"{AGREEMENT_PCT}% at slew {arc.slews[i]} ns, load {arc.loads[j]} pF")


@pytest.mark.parametrize("cell", [cell for cell in sorted(FUNCTIONS) if FUNCTIONS[cell].outputs])
def test_slew_axis_covers_slow_outputs(cell):
    library = read(BUILT / f"{library_name(CORNERS['ss'])}.lib")
    largest = max(arc.slews[-1] for arc in state_arcs(library, cell))
    group = [group for group in library.find("cell") if group.args == [cell]][0]
    transitions = [max(map(max, values_of(table))) for pin in group.find("pin") for timing in pin.find("timing")
                   for table in timing.groups if table.kind.endswith("_transition")]
    assert transitions, f"{cell}: no transition tables at ss"
    assert max(transitions) <= largest, (f"{cell}: output slew {max(transitions):.3f} ns at ss is past "
                                         f"the slew axis, which ends at {largest} ns")


# direct run sizing

def one_arc(**changes):
    from atslice.balance import StateArc
    slews, loads = [0.02, 0.6], [0.005, 0.04]
    table = [[0.1, 0.2], [0.3, 0.4]]
    fields = dict(cell="atslice_xor2_1", related="A", output="X", when="!B", sense="positive_unate", slews=slews,
                  loads=loads, rise=table, fall=table, rise_slew=[[0.06, 0.3], [0.07, 0.31]],
                  fall_slew=[[0.05, 0.3], [0.06, 0.3]])
    return StateArc(**{**fields, **changes})


def test_direct_run_takes_windows_and_step_from_the_tables():
    from atslice.balance import DIRECT_MARGIN, DIRECT_TAIL, direct_timing
    from atslice.characterise.arcs import INSIDE_FACTOR, step_ns
    times, order = direct_timing(one_arc(), 1, 1)
    assert order == ("rise", "fall")
    assert [edge.window for edge in times] == pytest.approx([DIRECT_MARGIN * (0.4 + DIRECT_TAIL * 0.31),
                                                             DIRECT_MARGIN * (0.4 + DIRECT_TAIL * 0.3)])
    # the faster edge sets the step, held to INSIDE_FACTOR times the fastest slew of the tables
    assert [edge.step for edge in times] == [step_ns(min(0.3, INSIDE_FACTOR * 0.05))] * 2


@pytest.mark.parametrize("changes,message", [({"rise_slew": None}, "no transition tables"),
                                             ({"sense": "non_unate"}, "no single output edge")])
def test_direct_run_without_what_it_needs_fails(changes, message):
    from atslice.balance import BalanceError, direct_timing
    with pytest.raises(BalanceError, match=message):
        direct_timing(one_arc(**changes), 0, 0)
