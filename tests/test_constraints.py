"""TSDFF's committed setup and hold against a second simulation, at a table point that the
search reached from a neighbour. Both judge Q and QN by the same rule: the right bit at the
end, and each output past its 50% point within 1% of its delay with the data far from the edge."""

import pytest

from atslice.benches import run_bench
from atslice.characterise.spice import load_corners, netlist
from atslice.liberty import axes, library_name, read, values_of
from atslice.tables import ROOT

CELL = "atslice_tsdff_1"
CORNERS = load_corners()
# the least and greatest offsets of a trial either side of the table's figure
MARGIN_NS = 0.005
PUSH_OUT = 0.01
REFERENCE_NS = 1.2
# At the 0.6 ns slews the push-out can stay near 1% for about 25 ps, so a figure there
# says little about the search; the middle point changes QN by about 1 mV/ps at its boundary.
POINT = (1, 1)


def constraint(corner, kind, pin, edge):
    """(table value, data slew, clock slew) at POINT of the committed Liberty of a corner."""
    library = read(ROOT / "lib" / f"{library_name(corner)}.lib")
    cell = [group for group in library.find("cell") if group.args == [CELL]][0]
    pins = [group for group in cell.find("pin") if group.args == [pin]][0]
    timing = [group for group in pins.find("timing") if group.attributes.get("timing_type") == f"{kind}_rising"][0]
    table = [group for group in timing.groups if group.kind == f"{edge}_constraint"][0]
    data_slews, clock_slews = axes(library, table)
    i, j = POINT
    return values_of(table)[i][j], data_slews[i], clock_slews[j]


def trial(corner, deck, folder, bit, offset, data_slew, clock_slew, judge=None):
    params = {"bit": bit, "offset": f"{offset:.6g}n", "dslew": f"{data_slew:g}n", "ckslew": f"{clock_slew:g}n",
              "reference": 0 if judge else 1, "judge": f"{judge[0] if judge else 4:.6g}n",
              "judgen": f"{judge[1] if judge else 4:.6g}n"}
    names = ["q_judge", "qn_judge", "q_end", "qn_end"] if judge else ["q_delay", "qn_delay"]
    return run_bench(deck, corner, [netlist(CELL)], folder, names, params)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind, pin, edge", [("setup", "DN", "rise"), ("setup", "DN", "fall"),
                                             ("hold", "DP", "rise"), ("hold", "DP", "fall")])
def test_constraint_agrees_with_a_second_simulation(corner, kind, pin, edge, tmp_path):
    corner = CORNERS[corner]
    value, data_slew, clock_slew = constraint(corner, kind, pin, edge)
    other = constraint(corner, kind, pin, "fall" if edge == "rise" else "rise")[0]
    # with the two edges this far apart a swapped pair of tables fails one of them
    assert abs(value - other) > 2 * MARGIN_NS
    deck = ROOT / "tests" / "cases" / f"tsdff_{kind}_trial.sp"
    bit = 1 if edge == "rise" else 0
    stored = bit if kind == "setup" else 1 - bit
    vdd = corner.vdd
    reference = trial(corner, deck, tmp_path / "reference", bit, REFERENCE_NS, data_slew, clock_slew)
    judge = [3.2 + reference[f"{output}_delay"][0] * 1e9 * (1 + PUSH_OUT) for output in ("q", "qn")]

    def works(offset, name):
        found = trial(corner, deck, tmp_path / name, bit, offset, data_slew, clock_slew, judge)
        right = True
        for output, level in (("q", stored), ("qn", 1 - stored)):
            at, end = found[f"{output}_judge"][0], found[f"{output}_end"][0]
            if level:
                right = right and at > vdd / 2 and end > 0.9 * vdd
            else:
                right = right and at < vdd / 2 and end < 0.1 * vdd
        return right

    assert works(value + MARGIN_NS, "above"), f"{kind} of {pin} {edge}: fails {MARGIN_NS * 1000:g} ps above {value} ns"
    assert not works(value - MARGIN_NS, "below"), \
        f"{kind} of {pin} {edge}: still works {MARGIN_NS * 1000:g} ps below {value} ns"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_high_pulse_width_agrees_with_a_second_simulation(corner, tmp_path):
    corner = CORNERS[corner]
    library = read(ROOT / "lib" / f"{library_name(corner)}.lib")
    cell = [group for group in library.find("cell") if group.args == [CELL]][0]
    clock = [group for group in cell.find("pin") if group.args == ["CK"]][0]
    timing = [group for group in clock.find("timing") if group.attributes.get("timing_type") == "min_pulse_width"][0]
    table = [group for group in timing.groups if group.kind == "rise_constraint"][0]
    template = [group for group in library.groups if group.kind == "lu_table_template" and group.args == table.args][0]
    slews = [float(value) for value in template.complex["index_1"][0][0].split(",")]
    width, slew = values_of(table)[0][POINT[0]], slews[POINT[0]]
    deck = ROOT / "tests" / "cases" / "tsdff_pulse_trial.sp"
    vdd = corner.vdd

    def run(name, pulse, judge=None):
        params = {"width": f"{pulse:.6g}n", "ckslew": f"{slew:g}n", "reference": 0 if judge else 1,
                  "judge": f"{judge[0] if judge else 4:.6g}n", "judgen": f"{judge[1] if judge else 4:.6g}n"}
        names = ["q_judge", "qn_judge", "q_end", "qn_end"] if judge else ["q_delay", "qn_delay"]
        return run_bench(deck, corner, [netlist(CELL)], tmp_path / name, names, params)

    reference = run("reference", REFERENCE_NS)
    judge = [3.2 + reference[f"{output}_delay"][0] * 1e9 * (1 + PUSH_OUT) for output in ("q", "qn")]

    def works(pulse, name):
        found = run(name, pulse, judge)
        return (found["q_judge"][0] > vdd / 2 and found["q_end"][0] > 0.9 * vdd
                and found["qn_judge"][0] < vdd / 2 and found["qn_end"][0] < 0.1 * vdd)

    assert works(width + MARGIN_NS, "above"), f"high pulse fails {MARGIN_NS * 1000:g} ps above {width} ns"
    assert not works(width - MARGIN_NS, "below"), f"high pulse still works {MARGIN_NS * 1000:g} ps below {width} ns"
