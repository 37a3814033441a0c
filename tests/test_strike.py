"""The strike look: directions from the schematic, the source's charge, the upset reading and the bisection."""

import pytest

from atslice import strike
from atslice.characterise.spice import SimulationError, header, load_corners, run
from atslice.tables import ROOT

RUNS = ROOT / "build" / "tests" / "strike"


def test_directions_follow_the_drains():
    senses = strike.directions()
    assert senses["PP_M"] == {"up"} and senses["QP_S"] == {"up"}
    assert senses["NN_M"] == {"down"} and senses["QN_S"] == {"down"}
    assert senses["QM"] == {"up", "down"} and senses["QS"] == {"up", "down"}
    assert len(strike.cases(senses)) == 48


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SimulationError, match="no schematic"):
        strike.directions(tmp_path / "none.cdl")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(f".SUBCKT {strike.CELL} A\nMN1 A B C\n.ENDS\n")
    with pytest.raises(SimulationError, match="unreadable device line"):
        strike.directions(path)


def test_storage_node_without_a_drain_fails():
    senses = strike.directions()
    del senses["QS"]
    with pytest.raises(SimulationError, match="QS has no drain"):
        strike.cases(senses)


# --- the injected charge ---

def test_amplitude_by_hand():
    # A (tau_f - tau_r) = Q: 100 fC over 45 ps
    assert strike.amplitude(100, 5, 50) == pytest.approx(2.2222e-3, rel=1e-4)


def test_source_integrates_to_the_charge():
    """The source line of a strike, alone into 1 ohm to ground, integrated by ngspice.

    A strike that pulls down draws its current out of the node, so the node goes negative.
    """
    case = strike.Case("QS", "down", "low", 1)
    line = strike.source(case, 100, 5, 50).replace("xdut.qs", "node")
    corner = load_corners()["tt"]
    deck = "\n".join([
        "* strike source alone", header(corner).rstrip(), "rnode node 0 1", line, ".control",
        "tran 0.1p 11n", "meas tran charge integ v(node) from=9n to=11n", ".endc", ".end", ""])
    charge = run(deck, RUNS / "source", ["charge"])["charge"]
    assert -charge * 1e15 == pytest.approx(100, rel=0.01)


# --- reading an upset ---

def test_right_reads_are_no_upset():
    assert not strike.upset({"q0": 1.19, "q1": 1.2, "q2": 1.18}, 1, 1.2)


@pytest.mark.parametrize("values", [{"q0": 0.0, "q1": 1.1, "q2": 0.0}, {"q0": 0.0, "q1": 0.0, "q2": 1.1}])
def test_a_wrong_read_after_the_strike_in_either_place_is_an_upset(values):
    assert strike.upset(values, 0, 1.2)


def test_wrong_state_before_the_strike_voids_the_run():
    with pytest.raises(SimulationError, match="before the strike"):
        strike.upset({"q0": 1.2, "q1": 0.0, "q2": 0.0}, 0, 1.2)


def test_missing_read_fails():
    with pytest.raises(KeyError):
        strike.upset({"q0": 1.2, "q1": 1.2}, 1, 1.2)


# --- the bisection ---

def test_threshold_on_a_bisection_point_is_found_exactly():
    assert strike.critical_charge(lambda charge: charge >= 50.0, 100.0) == 50.0


def test_threshold_just_past_a_bisection_point_costs_one_step():
    assert strike.critical_charge(lambda charge: charge >= 50.0001, 100.0) == pytest.approx(50.390625)


def test_bisection_takes_a_fixed_count_of_runs():
    calls = []
    strike.critical_charge(lambda charge: calls.append(charge) or charge > 10, 100.0)
    assert len(calls) == strike.BISECTION_STEPS


def test_schematic_netlist_calls_the_kit_subcircuits(tmp_path):
    text = strike.schematic_netlist(tmp_path).read_text()
    devices = [line for line in text.splitlines() if line.startswith(("M", "X"))]
    assert devices and all(line.startswith("XM") and " m=1" not in line for line in devices)
    assert f".SUBCKT {strike.CELL} DP DN CK Q QN VDD VSS VSUB" in text


def test_schematic_netlist_without_a_cdl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        strike.schematic_netlist(tmp_path, tmp_path / "none.cdl")
