"""Kit compositions timed from the kit's Liberty, against hand-read values and an ngspice run."""

import os
from pathlib import Path

import pytest

from atslice import compose
from atslice.balance import BalanceError
from atslice.characterise.pool import run_all
from atslice.characterise.spice import header, load_corners, run
from atslice.compose import FULL_ADDER, Composition, Instance, arc_delays, path, worst
from atslice.liberty import LibertyError, read

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CORNERS = load_corners()


@pytest.fixture(scope="module")
def typical():
    return read(KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def single(cell, function, pins):
    return Composition(tuple(pins), ("Y",), {"only": Instance(cell, function, "Y", {p: p for p in pins})})


def test_one_stage_is_the_kit_table_point(typical):
    # read by hand from the kit's typical Liberty: sg13g2_nand2_1 A->Y, index (0.0966, 0.0234)
    rise, fall = arc_delays(typical, single("sg13g2_nand2_1", "!(A&B)", ("A", "B")), "A", "Y", {"B": 1},
                            0.0966, 0.0234)
    assert rise == pytest.approx(HAND_NAND2_RISE, rel=1e-6)
    assert fall == pytest.approx(HAND_NAND2_FALL, rel=1e-6)


# sg13g2_nand2_1 in sg13g2_stdcell_typ_1p20V_25C.lib, related_pin A, second slew and load index
HAND_NAND2_RISE = 0.129513
HAND_NAND2_FALL = 0.165599


def test_full_adder_paths():
    assert [name for name, _, _ in path(FULL_ADDER, "A", "S", {"B": 0, "CI": 1})] == ["xor_p", "xor_s"]
    assert [name for name, _, _ in path(FULL_ADDER, "A", "CO", {"B": 1, "CI": 0})] == ["nand_ab", "nand_co"]
    assert [name for name, _, _ in path(FULL_ADDER, "CI", "CO", {"A": 0, "B": 1})] == ["oai", "nand_co"]


def test_insensitive_side_state_fails():
    with pytest.raises(BalanceError, match="does not reach CO"):
        path(FULL_ADDER, "A", "CO", {"B": 1, "CI": 1})


def test_paths_that_join_again_are_refused():
    joined = Composition(("A", "B"), ("Y",), {
        "left": Instance("sg13g2_nand2_1", "!(A&B)", "L", {"A": "A", "B": "B"}),
        "right": Instance("sg13g2_nand2_1", "!(A&B)", "R", {"A": "A", "B": "B"}),
        "join": Instance("sg13g2_nand2_1", "!(A&B)", "Y", {"A": "L", "B": "R"}),
    })
    with pytest.raises(BalanceError, match="2 changing paths"):
        path(joined, "A", "Y", {"B": 1})


def test_missing_kit_cell_fails(typical):
    with pytest.raises(LibertyError, match="no cell sg13g2_nocell_1"):
        arc_delays(typical, single("sg13g2_nocell_1", "!(A&B)", ("A", "B")), "A", "Y", {"B": 1}, 0.1, 0.02)


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) { cell (sg13g2_nand2_1) { area : ; } }\n")
    with pytest.raises(LibertyError):
        read(broken)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_arc_found_in_either_order(monkeypatch, order):
    arcs = [("A", "Y", {"B": 1}), ("B", "Y", {"A": 1})]
    delays = {"A": (0.10, 0.13), "B": (0.10, 0.11)}
    if order == "worse last":
        arcs.reverse()
    monkeypatch.setattr(compose, "sensitised", lambda composition: iter(arcs))
    monkeypatch.setattr(compose, "arc_delays", lambda library, composition, start, *rest: delays[start])
    share, label, _, _ = worst(None, None, [0.1], [0.02])
    assert label.startswith("A->Y") and share == pytest.approx(200 * 0.03 / 0.23)


# A second simulation: the kit's own schematic netlists composed in ngspice.
KIT_POINTS = [("CI", "S", {"A": 0, "B": 0}, 0.02, 0.04), ("A", "S", {"B": 0, "CI": 0}, 0.1, 0.02),
              ("A", "CO", {"B": 1, "CI": 0}, 0.1, 0.02)]


def kit_run(start, output, state, slew, load, folder):
    """(first, second, settled) of the composition at one point, from a 1 ps transient."""
    corner = CORNERS["tt"]
    vdd, ramp = corner.vdd, slew / 0.6
    sources = [f"v{pin.lower()} {pin.lower()} 0 {vdd * level}" for pin, level in state.items()]
    sources.append(f"v{start.lower()} {start.lower()} 0 pwl(0 0 0.1n 0 {0.1 + ramp}n {vdd} 3n {vdd} {3 + ramp}n 0)")
    deck = "\n".join([
        "* kit full adder composition", header(corner).rstrip(), f".include {KIT / 'spice' / 'sg13g2_stdcell.spice'}",
        "xp p a b vdd vss sg13g2_xor2_1", "xs s p ci vdd vss sg13g2_xor2_1",
        "xn n1 a b vdd vss sg13g2_nand2_1", "xo n2 a b ci vdd vss sg13g2_o21ai_1", "xc co n1 n2 vdd vss sg13g2_nand2_1",
        f"vvdd vdd 0 {vdd}", "vvss vss 0 0", *sources, f"cs s 0 {load}p", f"cc co 0 {load}p",
        ".tran 1p 6n",
        f".meas tran first trig v({start.lower()}) val={vdd / 2} rise=1 targ v({output.lower()}) val={vdd / 2} cross=1",
        f".meas tran second trig v({start.lower()}) val={vdd / 2} fall=1 targ v({output.lower()}) val={vdd / 2} cross=2",
        f".meas tran settled find v({output.lower()}) at=2.9n", ".end", ""])
    return run(deck, folder, ["first", "second", "settled"])


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    """The kit netlist at every point of KIT_POINTS, at once on the worker pool."""
    folder = tmp_path_factory.mktemp("kit")
    return run_all([(1, lambda number=number, point=point: kit_run(*point, folder / str(number)))
                    for number, point in enumerate(KIT_POINTS)])


@pytest.mark.parametrize("number", range(len(KIT_POINTS)),
                         ids=[f"{start}-{output}-{slew}-{load}" for start, output, _, slew, load in KIT_POINTS])
def test_composition_agrees_with_the_kit_netlist(typical, kit_runs, number):
    start, output, state, slew, load = KIT_POINTS[number]
    values, vdd = kit_runs[number], CORNERS["tt"].vdd
    rises_first = values["settled"] > vdd / 2
    simulated = (values["first"], values["second"]) if rises_first else (values["second"], values["first"])
    rise, fall = arc_delays(typical, FULL_ADDER, start, output, state, slew, load)
    assert rise == pytest.approx(simulated[0] * 1e9, rel=0.05)
    assert fall == pytest.approx(simulated[1] * 1e9, rel=0.05)


# the kit delay chain set beside TSDLY

def test_kit_chain_is_the_shortest_that_reaches_the_target(typical):
    from atslice.compare import FLIP_FLOP_INPUT_PF, chain, kit_chain
    one = max(arc_delays(typical, chain(1), "A", "X", {}, 0.1, FLIP_FLOP_INPUT_PF))
    assert kit_chain(typical, one)[0] == 1
    assert kit_chain(typical, one + 0.001)[0] == 2


def test_kit_chain_delay_by_hand(typical):
    # two sg13g2_dlygate4sd3_1: the first drives the second's A pin
    from atslice.compare import FLIP_FLOP_INPUT_PF, chain
    rise, fall = arc_delays(typical, chain(2), "A", "X", {}, 0.1, FLIP_FLOP_INPUT_PF)
    assert 2 * 0.33 < rise < 2 * 0.45 and 2 * 0.33 < fall < 2 * 0.45


def test_kit_chain_out_of_reach_fails(typical):
    from atslice.compare import kit_chain
    with pytest.raises(LibertyError, match="no chain of up to 8"):
        kit_chain(typical, 100.0)
