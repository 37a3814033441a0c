"""The benches that signoff runs, checked once against our characterisation and by hand."""

import pytest

from atslice.balance import imbalance_pct
from atslice.benches import figures, run_bench, with_params
from atslice.characterise.pool import run_all
from atslice.characterise.spice import SimulationError, load_corners, netlist, pdk_root
from atslice.liberty import axes, library_name, read, values_of
from atslice.tables import ROOT

BENCHES = ROOT / "benches"
BUILT = ROOT / "build" / "lib"
RUNS = ROOT / "build" / "benches"
CORNERS = load_corners()
DELAY = "atslice_tsdly_1"


def table(corner, cell, related, output, kind):
    """One table of a cell's default timing group in the Liberty just built, as {(slew, load): value}."""
    library = read(BUILT / f"{library_name(CORNERS[corner])}.lib")
    group = next(group for group in library.find("cell") if group.args == [cell])
    pin = next(pin for pin in group.find("pin") if pin.args == [output])
    timing = next(timing for timing in pin.find("timing")
                  if timing.attributes.get("related_pin") == related and "when" not in timing.attributes)
    values = next(item for item in timing.groups if item.kind == kind)
    slews, loads = axes(library, values)
    grid = values_of(values)
    return {(round(slew, 6), round(load, 6)): grid[i][j] for i, slew in enumerate(slews) for j, load in enumerate(loads)}


# bench runner

def test_param_defaults_are_replaced():
    text = ".param cload=1.42f width=150p\n.param ramp={edge/0.6}\nxdly a x\n"
    assert with_params(text, {"cload": "5f", "ramp": "1n"}) == ".param cload=5f width=150p\n.param ramp=1n\nxdly a x\n"


def test_unknown_param_fails():
    with pytest.raises(SimulationError, match="no .param load"):
        with_params(".param cload=1.42f\n", {"load": "5f"})


def test_every_printed_value_is_kept():
    output = "td_ns = 6.1e-01\nother = 3\ntd_ns = 6.2e-01\n"
    assert figures(output, ["td_ns"]) == {"td_ns": [0.61, 0.62]}


@pytest.mark.parametrize("output", ["", "td_ns = \n", "tdns = 0.6\n", "Error: td_ns failed\n"])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(SimulationError, match="printed no td_ns"):
        figures(output, ["td_ns"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="bench not found"):
        run_bench(tmp_path / "none.sp", CORNERS["tt"], [], tmp_path, ["td_ns"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="netlist not found"):
        run_bench(BENCHES / "tsdly_delay.sp", CORNERS["tt"], [tmp_path / "none.spice"], tmp_path, ["td_ns"])


# TSDLY figures against the characteriser's Liberty (a second simulation)

# bench runs by name: deck, corner, printed figures, .param values and the share of the pool's work
RUNS_WANTED = {
    "delay.tt": ("tsdly_delay.sp", "tt", ["td_ns"], {"cload": "5f"}, 1),
    "delay.ss": ("tsdly_delay.sp", "ss", ["td_ns"], {"cload": "5f"}, 1),
    "balance.tt": ("tsdly_balance.sp", "tt", ["imbalance_pct"], {}, 9),
    "pulse.tt": ("tsdly_pulse.sp", "tt", ["width_ps"], {"cload": "5f", "width": "1n"}, 2),
}


@pytest.fixture(scope="module")
def runs():
    """Every bench run of the checks below, at once on the worker pool."""
    def one(name):
        deck, corner, names, params, _ = RUNS_WANTED[name]
        return run_bench(BENCHES / deck, CORNERS[corner], [netlist(DELAY)], RUNS / name, names, params)

    names = list(RUNS_WANTED)
    found = run_all([(RUNS_WANTED[name][-1], lambda name=name: one(name)) for name in names])
    return dict(zip(names, found))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_delay_bench_agrees_with_liberty(runs, corner):
    found = runs[f"delay.{corner}"]
    rise = table(corner, DELAY, "A", "X", "cell_rise")[(0.1, 0.005)]
    fall = table(corner, DELAY, "A", "X", "cell_fall")[(0.1, 0.005)]
    assert found["td_ns"] == pytest.approx([rise, fall], rel=0.01)


@pytest.mark.parametrize("corner", ["tt"])
def test_balance_bench_agrees_with_liberty(runs, corner):
    found = runs[f"balance.{corner}"]
    rise = table(corner, DELAY, "A", "X", "cell_rise")
    fall = table(corner, DELAY, "A", "X", "cell_fall")
    # the bench's order: slews 0.02, 0.1, 0.2, each with loads 5, 20, 40 fF
    points = [(slew, load) for slew in (0.02, 0.1, 0.2) for load in (0.005, 0.02, 0.04)]
    expected = [imbalance_pct(rise[point], fall[point]) for point in points]
    assert found["imbalance_pct"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("corner", ["tt"])
def test_wide_pulse_width_is_input_plus_edge_difference(runs, corner):
    # A pulse long enough to settle leaves wider by the fall delay less the rise
    # delay (high pulse) or the other way round (low pulse).
    found = runs[f"pulse.{corner}"]
    rise = table(corner, DELAY, "A", "X", "cell_rise")[(0.05, 0.005)] * 1000
    fall = table(corner, DELAY, "A", "X", "cell_fall")[(0.05, 0.005)] * 1000
    assert found["width_ps"] == pytest.approx([1000 + fall - rise, 1000 + rise - fall], abs=2)


def test_kit_delay_chain_swallows_the_pulse(tmp_path):
    # The README sets two sg13g2_dlygate4sd3_1 beside TSDLY; its long-channel
    # stages filter a 150 ps pulse, which TSDLY must pass.
    kit = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    chain = tmp_path / "chain.spice"
    chain.write_text(".subckt atslice_tsdly_1 A X VDD VSS VSUB\nx1 n1 A VDD VSS sg13g2_dlygate4sd3_1\n"
                     "x2 X n1 VDD VSS sg13g2_dlygate4sd3_1\n.ends\n")
    with pytest.raises(SimulationError, match="high_out .* failed"):
        run_bench(BENCHES / "tsdly_pulse.sp", CORNERS["tt"], [kit, chain], tmp_path / "run", ["width_ps"])
