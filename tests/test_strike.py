"""The strike study: nets from the schematic, the stimulus, the source's charge, the readings and the report."""

import pytest

from atslice import strike
from atslice.characterise.spice import SimulationError, Usage, header, load_corners, netlist, run
from atslice.tables import ROOT

RUNS = ROOT / "build" / "tests" / "strike"
PORT_LINE = f".SUBCKT {strike.CELL} DP DN CK Q QN VDD VSS VSUB"
INVERTER = ("MN1 X DP VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
            "MP1 X DP VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1\n")


def cdl(tmp_path, body):
    path = tmp_path / "cell.cdl"
    path.write_text(f"* test cell\n{PORT_LINE}\n{body}.ENDS\n")
    return path


# --- nets from the schematic ---

def test_every_internal_net_is_struck_and_no_port():
    senses = strike.directions()
    assert {"A_M", "B_M", "C_M", "D_M", "A_S", "D_S", "XA", "XC", "DPB", "DNB", "CKN_A", "CKP_C"} <= set(senses)
    assert not set(senses) & set(strike.PORTS)
    assert len(strike.cases(senses)) == 8 * sum(len(found) for found in senses.values())


def test_an_extra_internal_net_is_struck(tmp_path):
    path = cdl(tmp_path, INVERTER + "MN2 Y X VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n")
    assert strike.directions(path) == {"X": {"down", "up"}, "Y": {"down"}}


def test_directions_follow_the_drains(tmp_path):
    path = cdl(tmp_path, INVERTER + "MP2 Q X Y VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1\n"
                                    "MN3 Y DP VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n")
    assert strike.directions(path) == {"X": {"down", "up"}, "Y": {"down", "up"}}


def test_continued_device_line_is_read(tmp_path):
    path = cdl(tmp_path, "MN1 X DP VSS VSUB sg13_lv_nmos\n+ w=0.5u l=0.13u ng=1 m=1\n")
    assert strike.directions(path) == {"X": {"down"}}


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SimulationError, match="no schematic"):
        strike.directions(tmp_path / "none.cdl")


def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="unreadable line"):
        strike.directions(cdl(tmp_path, "MN1 X DP VSS\n"))


@pytest.mark.parametrize("line", ["XI1 X Y inverter\n", "R1 X Y 1k\n", ".PARAM w=1\n",
                                  "MN1 X DP VSS VSUB sg13_hv_nmos w=0.5u l=0.45u\n"])
def test_unreadable_cdl_line_fails(tmp_path, line):
    with pytest.raises(SimulationError, match="unreadable line"):
        strike.directions(cdl(tmp_path, INVERTER + line))


def test_internal_net_without_a_drain_fails(tmp_path):
    path = cdl(tmp_path, INVERTER + "MN2 Q FLOAT VSS VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n")
    with pytest.raises(SimulationError, match="FLOAT has no drain"):
        strike.directions(path)


def test_other_ports_fail(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(f".SUBCKT {strike.CELL} D CK Q VDD VSS\n{INVERTER}.ENDS\n")
    with pytest.raises(SimulationError, match="ports of"):
        strike.directions(path)


def test_subcircuit_without_ends_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(f"{PORT_LINE}\n{INVERTER}")
    with pytest.raises(SimulationError, match="no .ENDS"):
        strike.directions(path)


def test_node_missing_from_the_netlist_fails(tmp_path):
    path = strike.schematic_netlist(tmp_path)
    strike.check_nodes(path, strike.directions())
    with pytest.raises(SimulationError, match="no net NOWHERE"):
        strike.check_nodes(path, {"A_M", "NOWHERE"})


def test_schematic_netlist_calls_the_kit_subcircuits(tmp_path):
    text = strike.schematic_netlist(tmp_path).read_text()
    devices = [line for line in text.splitlines() if line.startswith(("M", "X"))]
    assert devices and all(line.startswith("XM") and " m=1" not in line for line in devices)
    assert PORT_LINE in text


def test_schematic_netlist_without_a_cdl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        strike.schematic_netlist(tmp_path, tmp_path / "none.cdl")


# --- cases and stimulus ---

def test_each_net_and_direction_takes_every_bit_phase_and_data():
    found = strike.cases({"X": {"down"}})
    assert len(found) == 8
    assert {(case.phase, case.stored, case.equal) for case in found} == {
        (phase, stored, equal) for phase in ("high", "low") for stored in (0, 1) for equal in (True, False)}


@pytest.mark.parametrize("phase", ["high", "low"])
def test_reads_fall_in_their_phases(phase):
    schedule = strike.SCHEDULES[phase]
    before, end, after = schedule.reads(phase)
    start, stop = (schedule.first_rise, schedule.fall) if phase == "high" else (schedule.fall, schedule.second_rise)
    # D changes after the storing edge and before the strike's phase starts or, with CK high, before the strike
    assert schedule.first_rise + strike.EDGE_NS < schedule.change < min(schedule.fall, schedule.strike)
    assert start + strike.EDGE_NS < before < schedule.strike < end < stop
    assert schedule.second_rise + strike.EDGE_NS < after < schedule.stop


def test_data_changes_only_when_different():
    equal, different = strike.Case("A_M", "up", "low", 1, 1), strike.Case("A_M", "up", "low", 1, 0)
    assert strike.data(equal, 1.2) == "pwl(0n 1.2 0.6n 1.2 0.65n 1.2)"
    assert strike.data(different, 1.2) == "pwl(0n 1.2 0.6n 1.2 0.65n 0)"


def test_deck_strikes_the_node_inside_the_cell(tmp_path):
    case = strike.Case("CKN_A", "up", "high", 0, 1)
    text = strike.deck(case, 100, load_corners()["tt"], tmp_path / "cell.spice", (5, 50))
    assert "istrike 0 xdut.ckn_a exp(0 " in text and " 1.2n 5p 1.2n 50p)" in text
    assert "vbreak break 0 pwl(0 0 1200p 0 1202p 0" in text
    assert "tran 10p 4.3n 0 10p" in text


# --- the injected charge ---

def test_amplitude_by_hand():
    # A (tau_f - tau_r) = Q: 100 fC over 45 ps
    assert strike.amplitude(100, 5, 50) == pytest.approx(2.2222e-3, rel=1e-4)


def test_source_integrates_to_the_charge():
    """The source line of a strike, alone into 1 ohm to ground, integrated by ngspice.

    A strike that pulls down draws its current out of the node, so the node goes negative.
    """
    case = strike.Case("A_S", "down", "low", 1, 1)
    line = strike.source(case, 100, 5, 50).replace("xdut.a_s", "node")
    corner = load_corners()["tt"]
    deck = "\n".join([
        "* strike source alone", header(corner).rstrip(), "rnode node 0 1", line, ".control",
        "tran 0.1p 3.6n", "meas tran charge integ v(node) from=1.5n to=3.6n", ".endc", ".end", ""])
    charge = run(deck, RUNS / "source", ["charge"])["charge"]
    assert -charge * 1e15 == pytest.approx(100, rel=0.01)


# --- reading a run ---

def reads(q0, q1, q2, vdd=1.2):
    return {"q0": q0 * vdd, "q1": q1 * vdd, "q2": q2 * vdd, "qlow": 0.0, "qhigh": vdd}


def test_right_reads_are_no_upset():
    assert not strike.upset({"q0": 1.19, "q1": 1.2, "q2": 1.18}, strike.Case("A_M", "up", "low", 1, 1), 1.2)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("data", [0, 1])
def test_q_after_the_next_edge_follows_d(stored, data):
    case = strike.Case("A_M", "up", "high", stored, data)
    assert case.expected() == (stored, stored, data)
    assert not strike.upset(reads(stored, stored, data), case, 1.2)
    assert strike.upset(reads(stored, stored, 1 - data), case, 1.2)


@pytest.mark.parametrize("values", [reads(0, 1, 0), reads(0, 0, 1)])
def test_a_wrong_read_after_the_strike_in_either_place_is_an_upset(values):
    assert strike.upset(values, strike.Case("A_M", "up", "low", 0, 0), 1.2)


def test_wrong_state_before_the_strike_voids_the_run():
    with pytest.raises(SimulationError, match="before the strike"):
        strike.upset(reads(1, 0, 0), strike.Case("A_M", "up", "low", 0, 0), 1.2)


def test_missing_read_fails():
    with pytest.raises(KeyError):
        strike.upset({"q0": 1.2, "q1": 1.2}, strike.Case("A_M", "up", "low", 1, 1), 1.2)


def test_glitch_is_a_crossing_away_from_the_stored_bit():
    held_one = strike.Case("A_S", "down", "low", 1, 1)
    assert strike.glitch({"qlow": 0.3, "qhigh": 1.2}, held_one, 1.2)
    assert not strike.glitch({"qlow": 0.9, "qhigh": 1.3}, held_one, 1.2)
    assert strike.glitch({"qlow": -0.1, "qhigh": 0.7}, strike.Case("A_S", "up", "low", 0, 0), 1.2)


# --- the bisection ---

def test_threshold_on_a_bisection_point_is_found_exactly():
    assert strike.critical_charge(lambda charge: charge >= 50.0, 100.0) == 50.0


def test_threshold_just_past_a_bisection_point_costs_one_step():
    assert strike.critical_charge(lambda charge: charge >= 50.0001, 100.0) == pytest.approx(50 + 100 / 2**12)


def test_bisection_takes_exactly_twelve_runs():
    calls = []
    strike.critical_charge(lambda charge: calls.append(charge) or charge > 10, 100.0)
    assert len(calls) == strike.BISECTION_STEPS == 12


def fake_simulate(threshold_fc, runs):
    def simulate(case, charge, corner, cell_netlist, taus, folder, stepping=strike.STEPPING):
        runs.append((charge, folder.name))
        return strike.Reading(charge >= threshold_fc, charge >= threshold_fc), Usage(1.0, 1.0, 1, 1)
    return simulate


def test_a_case_that_flips_takes_both_charges_and_twelve_steps(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(strike, "simulate", fake_simulate(30.0, runs))
    outcome = strike.strike_case(strike.Case("A_M", "up", "low", 1, 0), None, None, (5, 50), tmp_path)
    assert [charge for charge, _ in runs[:2]] == [100.0, 500.0]
    assert len(runs) == 14 and len({name for _, name in runs}) == 14
    assert outcome.critical_fc == pytest.approx(30.0, abs=100 / 2**12)
    assert outcome.usage.processes == 14


def test_a_case_that_flips_only_at_the_higher_charge_is_bisected_below_it(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(strike, "simulate", fake_simulate(300.0, runs))
    outcome = strike.strike_case(strike.Case("A_M", "up", "low", 1, 0), None, None, (5, 50), tmp_path)
    assert len(runs) == 14 and all(0 < charge < 500.0 for charge, _ in runs[2:])
    assert outcome.critical_fc == pytest.approx(300.0, abs=500 / 2**12)


def test_a_case_that_holds_takes_two_runs(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(strike, "simulate", fake_simulate(1e9, runs))
    outcome = strike.strike_case(strike.Case("A_M", "up", "low", 1, 0), None, None, (5, 50), tmp_path,
                                 glitches=True)
    assert len(runs) == 2 and not outcome.flipped and outcome.glitch_fc is None


# --- the report ---

def fake_study(name, outcomes):
    corner = load_corners()[name]
    split = {state: (1.0, 2.0) for state, _, _ in strike.SPLIT_STATES}
    return strike.CornerStudy(corner, outcomes, split, [], Usage(10.0, 10.0, 2, 2), strike.STEPPING)


def test_report_of_a_case_with_no_flip_says_no_upset_up_to():
    held = strike.Reading(False, False)
    case = strike.Case("A_M", "up", "low", 1, 0)
    outcomes = [strike.Outcome(case, {100.0: held, 500.0: held})]
    text = strike.report([fake_study("tt", outcomes), fake_study("ss", outcomes)], (5, 50), "the schematic")
    first = text.splitlines()[0]
    assert "`python3 -m atslice.strike`" in first and "the schematic" in first and "tt and ss" in first
    assert "| A_M | up | 1 | low | different | no upset up to 500 fC | no upset up to 500 fC |" in text
    assert "No case was upset at 100 or at 500 fC, at tt or ss." in text
    assert "| split after 0 | 1 | 0 | 2 (1) | 2 (1) |" in text
    assert "after the strike. No case was run again at 1 ps.\n\n## All cases" in text


def test_report_lists_an_upset_with_its_critical_charge():
    flipped = strike.Reading(True, True)
    case = strike.Case("CKN_A", "up", "high", 0, 1)
    outcomes = [strike.Outcome(case, {100.0: flipped, 500.0: flipped}, critical_fc=31.25)]
    text = strike.report([fake_study("tt", outcomes)], (5, 50), "the schematic")
    assert "| tt | CKN_A | up | 0 | high | different | 31.2 fC |" in text
    assert "upset from 31.2 fC" in text


def test_unknown_corner_fails(tmp_path):
    assert strike.main(["--schematic", "--corner", "xx", "--out", str(tmp_path),
                        "--report", str(tmp_path / "report.md")]) == 1
    assert not (tmp_path / "report.md").exists()


def test_step_check_compares_the_thresholds():
    reading = strike.Reading(False, True)
    case = strike.Case("A_S", "down", "high", 1, 1)
    check = strike.Outcome(case, {100.0: reading, 500.0: reading}, glitch_fc=30.3)
    reference = strike.Outcome(case, {100.0: reading, 500.0: reading}, glitch_fc=30.0)
    study = fake_study("tt", [check])
    study.checks = [(check, reference)]
    text = strike.report([study], (5, 50), "the schematic")
    assert "| tt | A_S down, CK high, Q = 1, D = 1 | Q glitch | 30.30 fC | 30.00 fC | +1.0% | yes |" in text


def test_step_check_takes_one_case_a_node_from_each_kind_in_turn():
    held, glitched = strike.Reading(False, False), strike.Reading(False, True)
    outcomes = [strike.Outcome(strike.Case("A", "up", "low", 0, 0), {100.0: glitched, 500.0: glitched}),
                strike.Outcome(strike.Case("A", "up", "low", 1, 1), {100.0: held, 500.0: glitched}),
                strike.Outcome(strike.Case("B", "up", "low", 1, 1), {100.0: held, 500.0: glitched}),
                strike.Outcome(strike.Case("C", "up", "low", 0, 0), {100.0: glitched, 500.0: glitched}),
                strike.Outcome(strike.Case("D", "up", "low", 0, 0), {100.0: held, 500.0: held})]
    picks = strike.step_check_cases(outcomes, 4)
    assert [case.node for case in picks] == ["A", "B", "C"]


def test_split_deck_holds_ck_low_and_averages_late_in_each_state(tmp_path):
    text = strike.split_deck(load_corners()["tt"], tmp_path / "cell.spice")
    assert "vck ck 0 0" in text
    assert "vdp dp 0 pwl(0n 0 9.95n 0 10n 1.2 19.95n 1.2 20n 1.2 29.95n 1.2 30n 1.2 39.95n 1.2)" in text
    assert "vdn dn 0 pwl(0n 0 9.95n 0 10n 0 19.95n 0 20n 1.2 29.95n 1.2 30n 0 39.95n 0)" in text
    assert "meas tran supply1_1 avg i(vvdd) from=18.95n to=19.95n" in text


# --- the split current against a second simulation ---

def operating_point_current(corner, cell_netlist, folder):
    """Supply current (uA) at the DC operating point of the master holding 1 with DP = 1, DN = 0 and CK low.

    The nodeset puts the latches where the last agreed 1 leaves them once DN pulls C_M up
    against its ring: A_M low, D_M high, and C_M and B_M part way between the rails (0.78
    and 0.89 V in the transient at tt). The slave holds its 1.
    """
    vdd = corner.vdd
    nodes = {"a_m": 0, "b_m": 0.75 * vdd, "c_m": 0.65 * vdd, "d_m": vdd,
             "a_s": vdd, "b_s": 0, "c_s": vdd, "d_s": 0}
    deck = "\n".join([
        "* split current at an operating point", header(corner).rstrip(), f".include {cell_netlist}",
        f"xdut dp dn ck q qn vdd vss vsub {strike.CELL}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvsub vsub 0 0",
        "vck ck 0 0", f"vdp dp 0 {vdd}", "vdn dn 0 0",
        ".nodeset " + " ".join(f"v(xdut.{node})={value}" for node, value in nodes.items()),
        ".control", "op", "let supply = -i(vvdd) * 1e6", "print supply", ".endc", ".end", ""])
    return run(deck, folder, ["supply"])["supply"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_split_current_agrees_with_an_operating_point(corner):
    corner = load_corners()[corner]
    cell_netlist = netlist(strike.CELL)
    folder = RUNS / "split" / corner.name
    transient, _ = strike.split_current(corner, cell_netlist, folder / "transient")
    held = operating_point_current(corner, cell_netlist, folder / "op")
    assert held > 10
    assert transient["split after 1"][1] == pytest.approx(held, rel=0.03)
