import copy
import shutil
import subprocess

import pytest

from atslice.characterise import sequential
from atslice.characterise.spice import Corner, SimulationError
from atslice.liberty import LibertyError, check_flop, library_text, read, values_of

TT = Corner("tt", "tt", 1.2, 25, "typ", "typ")
SLEWS = [0.02, 0.2]
LOADS = [0.005, 0.04]
CONSTRAINT_SLEWS = [0.02, 0.6]
CELL = "atslice_tsdff_1"


def grid(value, rows=2, columns=2):
    return [[value * (1 + 0.1 * i + 0.2 * j) for j in range(columns)] for i in range(rows)]


def flop_result(size=2):
    def table(value):
        return grid(value, size, size)

    arcs = [{"output": output, "related": "CK", "cell_rise": table(0.4), "rise_transition": table(0.05),
             "cell_fall": table(0.35), "fall_transition": table(0.06), "rise_energy": table(0.02),
             "fall_energy": table(0.018)} for output in ("Q", "QN")]
    constraints = [{"kind": kind, "pin": pin, "related": "CK", "rise": table(0.15), "fall": table(0.12)}
                   for kind in ("setup", "hold") for pin in ("DP", "DN")]
    pins = {pin: {"capacitance": {"rise": 0.003, "fall": 0.0031}, "rise_energy": [0.001 * (1 + k) for k in range(size)],
                  "fall_energy": [0.004 * (1 + k) for k in range(size)]} for pin in ("CK", "DP", "DN")}
    leakage = [{"vector": vector, "power_pw": 900.0 if vector["DP"] == vector["DN"] else 1e8}
               for vector in sequential.leakage_states(sequential.FLIP_FLOPS[CELL])]
    slews = SLEWS if size == 2 else [0.02 * (k + 1) for k in range(size)]
    loads = LOADS if size == 2 else [0.005 * (k + 1) for k in range(size)]
    constraint_slews = CONSTRAINT_SLEWS if size == 2 else slews
    widths = {"high": [0.25 + 0.05 * k for k in range(size)], "low": [0.2 + 0.15 * k for k in range(size)]}
    return {"cell": CELL, "corner": "tt", "vdd": 1.2, "temp": 25, "slews": slews, "loads": loads,
            "constraint_slews": constraint_slews, "clock": "CK", "data": ["DP", "DN"], "clock_arcs": arcs,
            "constraints": constraints, "pulse_width": widths, "pins": pins, "leakage": leakage}


def test_table_order_steps_between_neighbours():
    order = sequential.serpentine(3, 3)
    assert sorted(order) == [(i, j) for i in range(3) for j in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    fast = {("agreed", 0, 0, "Q"): {"Q": (0.30, 0.05), "QN": (0.25, 0.04), "energy": 0.02}}
    slow = {("DN", 0, 0, "Q"): {"Q": (0.41, 0.05), "QN": (0.36, 0.04), "energy": -0.01}}
    middle = {("DP", 0, 0, "Q"): {"Q": (0.40, 0.05), "QN": (0.35, 0.04), "energy": -0.01}}
    screen = {**fast, **middle, **slow} if order == 0 else {**slow, **middle, **fast}
    assert sequential.slowest_side(screen) == "DN"


def test_search_without_a_bracket_fails():
    values = {"c_0_hi": 0.1, "c_0_bad": 0.0, "c_1_hi": 0.2, "c_1_bad": 2.0}

    class Bench:
        cell, corner = CELL, TT

    with pytest.raises(SimulationError, match="setup of DN fall at point \\(0, 1\\)"):
        sequential.found_table(Bench, "setup of DN fall", [(0, 0), (0, 1)], values, "c")


@pytest.mark.parametrize("damage, message", [
    (lambda r: r["clock_arcs"].pop(1), "no arc CK->QN"),
    (lambda r: r["clock_arcs"][0].pop("cell_fall"), "CK->Q: table cell_fall is missing"),
    (lambda r: r["clock_arcs"][0]["rise_transition"][1].append(0.1), "CK->Q: table rise_transition is missing or not"),
    (lambda r: r["clock_arcs"][1]["cell_rise"][0].__setitem__(0, -0.1), "CK->QN: cell_rise holds a value"),
    (lambda r: r["constraints"].pop(3), "no hold of DN"),
    (lambda r: r["constraints"][0].pop("fall"), "setup of DP fall is missing"),
    (lambda r: r["constraints"][1]["rise"][0].__setitem__(1, "x"), "setup of DN rise is missing or not 2 by 2"),
    (lambda r: r["pulse_width"].pop("low"), "low pulse width of CK"),
    (lambda r: r["pulse_width"]["high"].__setitem__(0, 0), "high pulse width of CK"),
    (lambda r: r["pins"].pop("DN"), "pin DN has no capacitance"),
    (lambda r: r["leakage"].pop(), "15 leakage states"),
])
def test_garbled_or_missing_sequential_arc_is_named(damage, message):
    result = flop_result()
    damage(result)
    with pytest.raises(LibertyError, match=message):
        check_flop(result)


def test_flip_flop_library_reads_back(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(library_text(TT, [flop_result()], {CELL: 94.3488}))
    cell = read(path).find("cell")[0]
    assert [group.kind for group in cell.groups if group.kind in ("statetable", "ff")] == ["statetable", "ff"]
    pins = {pin.args[0]: pin for pin in cell.find("pin")}
    setup = [t for t in pins["DP"].find("timing") if t.attributes["timing_type"] == "setup_rising"][0]
    assert values_of([g for g in setup.groups if g.kind == "fall_constraint"][0]) == grid(0.12)
    width = pins["CK"].find("timing")[0]
    assert values_of([g for g in width.groups if g.kind == "rise_constraint"][0]) == [[0.25, 0.3]]
    # the resting states only, with the data pins agreed
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(900.0)


def test_flip_flop_library_reads_in_opensta_without_a_warning(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = tmp_path / "tt.lib"
    path.write_text(library_text(TT, [flop_result()], {CELL: 94.3488}))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs done\nexit\n")
    output = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=60)
    text = output.stdout + output.stderr
    assert "done" in text and "Warning" not in text and "Error" not in text, text


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_constrained_pin_moves_on_its_own_edge(kind, edge):
    flop = sequential.FLIP_FLOPS[CELL]
    stimulus = sequential.constraint_make(flop, kind, "DN", edge, 0.1, 0.1)("0.2")
    start, events = stimulus.sources["DN"]
    last = events[-1]
    before = events[-2].level if len(events) > 1 else start
    assert (before, last.level) == ((0, 1) if edge == "rise" else (1, 0))
    assert ("+" in last.time) == (kind == "hold")
    # setup stores the pin's new level; hold stores the level it leaves
    assert stimulus.new == (last.level if kind == "setup" else before)
