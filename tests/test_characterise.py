import json

import pytest

from atslice.characterise.arcs import ramp_ns
from atslice.characterise.spice import SimulationError, load_corners, run


def test_ramp_spans_the_full_swing():
    # a 20-80% slew of 0.1 ns is a 0-100% ramp of 0.1667 ns
    assert ramp_ns(0.1) == pytest.approx(0.1 / 0.6)


def test_corners_come_from_the_specification():
    corners = load_corners()
    assert set(corners) == {"tt", "ss"}
    assert corners["ss"].vdd == pytest.approx(1.08) and corners["ss"].temp == 125
    assert corners["ss"].res == "wcs" and corners["tt"].res == "typ"


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="corner file not found"):
        load_corners(tmp_path / "none.toml")


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]\nname = "tt"\n')
    with pytest.raises(SimulationError, match="not readable as TOML"):
        load_corners(path)


def test_wrong_kit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(SimulationError, match="kit 'nokit'"):
        load_corners(path)


def test_corner_without_voltage_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(SimulationError, match="corner tt"):
        load_corners(path)


DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
{extra}
.endc
.end
"""


def test_run_reads_printed_values(tmp_path):
    values = run(DIVIDER.format(extra=""), tmp_path / "run", ["half"])
    assert values["half"] == pytest.approx(0.5)


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(SimulationError, match="1 measurements missing, first quarter"):
        run(DIVIDER.format(extra=""), tmp_path / "run", ["half", "quarter"])


def test_failed_measure_fails(tmp_path):
    deck = DIVIDER.format(extra="tran 1n 10n\nmeas tran never when v(b)=5")
    with pytest.raises(SimulationError, match="failed"):
        run(deck, tmp_path / "run", ["half"])


def test_simulator_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        run("* broken\nr1 a\n.end\n", tmp_path / "run", ["half"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        run(DIVIDER.format(extra=""), tmp_path / "run", ["half"])


RAMP_INTO_CAPACITOR = """* characteriser's ramp into 10 fF
va a 0 pwl(0 0 1 0)
c1 a 0 10f
.control
save va#branch
{control}
.endc
.end
"""


@pytest.mark.parametrize("number,sign", [(1, -1), (2, 1)])
def test_integral_holds_the_charge_of_a_fast_ramp(tmp_path, number, sign):
    # The source supplies C dV on the rise and takes it back on the fall: 10.8 fC.
    # meas integ read 10.56 fC here, because the window starts on the ramp's corner.
    from atslice.characterise.arcs import integral, ramp_ns, timing, tran_line, wave
    times = timing(0.02, (0.3, 0.3), 0.0073)[number - 1]
    low, high = (0, 1.08) if number == 1 else (1.08, 0)
    control = [f"alter @va[pwl] = [ {wave(times, low, high)} ]", tran_line(times.step, times.stop),
               *integral("charge", "va#branch", times.start, times.end)]
    assert times.end > times.start + ramp_ns(0.02)
    values = run(RAMP_INTO_CAPACITOR.format(control="\n".join(control)), tmp_path / "run", ["charge"])
    assert values["charge"] * 1e15 == pytest.approx(sign * 10 * 1.08, rel=1e-4)


def test_full_adder_outputs_that_move_together():
    from atslice.characterise.arcs import switching
    from atslice.logic import FUNCTIONS, arcs
    function = FUNCTIONS["atslice_fa_1"]
    found = {(arc.input, arc.output, arc.when): switching(function, arc) for arc in arcs(function)}
    assert found[("A", "S", "!B&CI")] == {"S": "fall", "CO": "rise"}
    assert found[("A", "S", "!B&!CI")] == {"S": "rise"}


def test_full_adder_outputs_that_switch_together_share_a_stimulus():
    from atslice.characterise.arcs import arcs_of, stimuli
    cell_arcs = list(enumerate(arcs_of("atslice_fa_1")))
    groups = stimuli(cell_arcs)
    assert len(cell_arcs) == 18 and len(groups) == 12
    pair = groups[("A", (("B", 1), ("CI", 0)))]
    assert [arc.output for _, arc in pair] == ["S", "CO"]
    assert [arc.output for _, arc in groups[("A", (("B", 0), ("CI", 0)))]] == ["S"]


def fake_point(function, arc, state, vdd, **changes):
    """Measured values of one point of an arc: 1 pC from the supply on each edge, no leakage,
    every output at its rail when the windows end."""
    from atslice.logic import evaluate, parse
    values = {"t_q1": -1e-12, "t_q2": -1e-12, "t_c1": 0.0, "t_c2": 0.0, "t_i0": 0.0, "t_i1": 0.0, "t_i2": 0.0}
    for number in (1, 2):
        for output in function.outputs:
            values[f"t_d{number}{output.lower()}"] = 1e-10
            values[f"t_s{number}{output.lower()}"] = 1e-10
    for number, value in ((1, 1), (2, 0)):
        levels = {**state, arc.input: value}
        values.update({f"t_v{number}{output.lower()}": vdd * evaluate(parse(text), levels)
                       for output, text in function.outputs.items()})
    values.update(changes)
    return values


@pytest.mark.parametrize("state,share", [({"B": 0, "CI": 1}, 2), ({"B": 0, "CI": 0}, 1)])
def test_energy_is_shared_by_outputs_that_switch(state, share):
    from atslice.characterise.arcs import LEAD_NS, LOADS_PF, tables, timing
    from atslice.logic import FUNCTIONS, Arc
    arc = Arc("A", "S", tuple(state.items()), "negative_unate" if state["CI"] else "positive_unate")
    vdd, load = 1.2, LOADS_PF[0]
    function = FUNCTIONS["atslice_fa_1"]
    pair = timing(0.06, (0.9, 0.95), 0.005)
    assert [times.start for times in pair] == pytest.approx([LEAD_NS] * 2)
    assert [times.end for times in pair] == pytest.approx([LEAD_NS + 0.05 + 0.9, LEAD_NS + 0.05 + 0.95])
    entry = tables([arc], [(0, 0, 0, "t", pair)], fake_point(function, arc, state, vdd), vdd, function)[0]
    rising_outputs_on_input_rise = 1
    expected = (1.2 - rising_outputs_on_input_rise * load * vdd * vdd) / share
    edge = "fall" if state["CI"] else "rise"
    assert entry[f"{edge}_energy"][0][0] == pytest.approx(expected)


def test_energy_adds_the_charge_a_rising_output_still_owes():
    from atslice.characterise.arcs import LOADS_PF, tables, timing
    from atslice.logic import FUNCTIONS, Arc
    # A->S when !B&CI: S falls on the rise of A and rises on its fall, CO the other way
    state = {"B": 0, "CI": 1}
    arc = Arc("A", "S", tuple(state.items()), "negative_unate")
    vdd, load = 1.2, LOADS_PF[4]
    function = FUNCTIONS["atslice_fa_1"]
    pair = timing(0.06, (0.9, 0.95), 0.005)
    settled = tables([arc], [(0, 4, 4, "t", pair)], fake_point(function, arc, state, vdd), vdd, function)[0]
    # S 12 mV short of the supply when the fall's window ends
    short = fake_point(function, arc, state, vdd, t_v2s=vdd - 0.012)
    cut = tables([arc], [(0, 4, 4, "t", pair)], short, vdd, function)[0]
    assert cut["rise_energy"][4][4] - settled["rise_energy"][4][4] == pytest.approx(load * 0.012 * vdd / 2)
    assert cut["fall_energy"][4][4] == settled["fall_energy"][4][4]


def test_arcs_of_one_stimulus_take_their_own_output():
    from atslice.characterise.arcs import tables, timing
    from atslice.logic import FUNCTIONS, Arc
    state = {"B": 1, "CI": 0}
    side = tuple(state.items())
    arcs = [Arc("A", "S", side, "negative_unate"), Arc("A", "CO", side, "positive_unate")]
    function = FUNCTIONS["atslice_fa_1"]
    pair = timing(0.06, (0.9, 0.95), 0.005)
    values = fake_point(function, arcs[0], state, 1.2, t_d1s=2e-10, t_d2s=3e-10, t_d1co=4e-10, t_d2co=5e-10)
    plan = [(0, 1, 2, "t", pair), (1, 1, 2, "t", pair)]
    found = tables(arcs, plan, values, 1.2, function)
    assert (found[0]["cell_fall"][1][2], found[0]["cell_rise"][1][2]) == pytest.approx((0.2, 0.3))
    assert (found[1]["cell_rise"][1][2], found[1]["cell_fall"][1][2]) == pytest.approx((0.4, 0.5))


def test_estimate_is_exact_at_probed_points_and_linear_between():
    from atslice.characterise.arcs import LOADS_PF, PROBE_POINTS, SLEWS_NS, Estimate
    settle = {(i, j, number): 0.1 + i * 0.02 + j * 0.05 + number * 0.001 + (0.03 if i == 3 else 0)
              for i, j in PROBE_POINTS for number in (1, 2)}
    estimate = Estimate(settle, dict(settle))
    for i, j in PROBE_POINTS:
        assert estimate.at("settle", 2, SLEWS_NS[i], LOADS_PF[j]) == pytest.approx(settle[(i, j, 2)])
    halfway = (SLEWS_NS[3] + SLEWS_NS[4]) / 2
    assert estimate.at("settle", 1, halfway, LOADS_PF[0]) == pytest.approx((settle[(3, 0, 1)] + settle[(4, 0, 1)]) / 2)
    # the load's slope of the least slew is added at every slew
    assert (estimate.at("settle", 1, SLEWS_NS[4], LOADS_PF[4]) - estimate.at("settle", 1, SLEWS_NS[4], LOADS_PF[0])
            == pytest.approx(settle[(0, 4, 1)] - settle[(0, 0, 1)]))


# step control and settling, on the extracted XOR2 at tt

XOR2 = "atslice_xor2_1"


@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    from atslice.characterise.arcs import arcs_of, bench_of, probe
    bench = bench_of(XOR2, load_corners()["tt"])
    # A->X when !B, then A->X when B, whose second edge followed a drifting node
    # when both edges shared one transient
    chosen = list(enumerate(arcs_of(XOR2)[:2]))
    estimates, _ = probe(bench, chosen, tmp_path_factory.mktemp("probe"))
    return bench, chosen, estimates


TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REFERENCE_POINTS = [(0, 0), (2, 1), (4, 4)]


def times_agree(ours, wanted_tables, chosen):
    """Every delay and slew of the reference points within 0.5 ps or 0.5%."""
    for index, _ in chosen:
        for i, j in REFERENCE_POINTS:
            for name in TIMES:
                found, wanted = ours[index][name][i][j], wanted_tables[index][name][i][j]
                assert abs(found - wanted) <= max(0.0005, 0.005 * wanted), \
                    f"arc {index} {name} at {i},{j}: {found} against {wanted}"


def test_step_control_against_one_picosecond(xor2, tmp_path):
    # The reference takes a 1 ps step limit in the same windows. Energy is held to
    # 0.5% of the table's value plus the load's C VDD^2, because the table keeps
    # what is left after the load's CV2, which can be near zero.
    from atslice.characterise.arcs import CAPACITANCE_POINT, LOADS_PF, measure_arcs
    bench, chosen, estimates = xor2
    assert [arc.when for _, arc in chosen] == ["!B", "B"] and CAPACITANCE_POINT in REFERENCE_POINTS
    ours = measure_arcs(bench, chosen, estimates, tmp_path / "ours", points=REFERENCE_POINTS)[0]
    reference = measure_arcs(bench, chosen, estimates, tmp_path / "reference", points=REFERENCE_POINTS,
                             step=0.001)[0]
    vdd = bench.corner.vdd
    times_agree(ours, reference, chosen)
    for index, _ in chosen:
        for i, j in REFERENCE_POINTS:
            for edge in ("rise", "fall"):
                found, wanted = ours[index][f"{edge}_energy"][i][j], reference[index][f"{edge}_energy"][i][j]
                scale = abs(wanted) + LOADS_PF[j] * vdd * vdd
                assert abs(found - wanted) <= 0.005 * scale, \
                    f"arc {index} {edge} energy at {i},{j}: {found} against {wanted}"
        for edge in ("rise", "fall"):
            assert ours[index]["capacitance"][edge] == pytest.approx(reference[index]["capacitance"][edge], rel=0.005)


def test_delays_do_not_depend_on_the_window(xor2, tmp_path):
    # A->X when B at 0.02 ns and 5 fF rises 5% later from its operating point
    # than it did after its fall's window, when both edges shared one transient.
    from atslice.characterise.arcs import measure_arcs
    bench, chosen, estimates = xor2
    ours = measure_arcs(bench, chosen, estimates, tmp_path / "ours", points=REFERENCE_POINTS)[0]
    longer = measure_arcs(bench, chosen, estimates, tmp_path / "longer", points=REFERENCE_POINTS, stretch=4.0)[0]
    times_agree(ours, longer, chosen)


def settling_times(bench, arc, estimate, tmp_path):
    """When the output of the first table point passes 99% of its swing after each edge, at the table's step."""
    from atslice.characterise.arcs import LOADS_PF, SLEWS_NS, edge, held, timing
    vdd = bench.corner.vdd
    pair = timing(SLEWS_NS[0], (1.0, 1.0), estimate.step(SLEWS_NS[0], LOADS_PF[0]))
    control = held(bench, arc.state, LOADS_PF[0])
    # A->X when !B follows A: up on the rise, down on the fall
    for number, times, direction, target in ((1, pair[0], "rise", 0.99), (2, pair[1], "fall", 0.01)):
        control += edge(bench, arc.input, number, times)
        control.append(f"meas tran settle{number} trig v(a) val={vdd / 2:g} td={times.start:.6g}n {direction}=1 "
                       f"targ v(x) val={target * vdd:g} td={times.start:.6g}n {direction}=1")
    values = run(bench.deck(control), tmp_path, ["settle1", "settle2"])
    return values["settle1"] * 1e9, values["settle2"] * 1e9


def with_windows(estimate, windows):
    from atslice.characterise.arcs import WINDOW_MARGIN, Estimate
    settle = {key: windows[key[2] - 1] / WINDOW_MARGIN for key in estimate.settle}
    return Estimate(settle, dict(estimate.slew))


@pytest.mark.parametrize("share,settles", [(0.97, False), (1.03, True)])
def test_point_must_settle_inside_its_window(xor2, tmp_path, share, settles):
    from atslice.characterise.arcs import measure_arcs
    bench, chosen, estimates = xor2
    first_arc = chosen[:1]
    arc = first_arc[0][1]
    assert arc.when == "!B" and arc.sense == "positive_unate"
    key = (arc.input, arc.state)
    first, second = settling_times(bench, arc, estimates[key], tmp_path / "settle")
    cut = {key: with_windows(estimates[key], (first * share, second * 1.03))}
    if settles:
        found = measure_arcs(bench, first_arc, cut, tmp_path / "run", points=[(0, 0)])[0][0]
        assert found["cell_rise"][0][0] > 0
    else:
        with pytest.raises(SimulationError, match=r"^atslice_xor2_1 tt: A->X when !B at slew 0.02 ns, load 0.005 pF: "
                                                  r"X has not settled inside the window after the input's rise$"):
            measure_arcs(bench, first_arc, cut, tmp_path / "run", points=[(0, 0)])


def test_step_limit_follows_output_slew():
    from atslice.characterise.arcs import STEP_MAX_NS, STEP_MIN_NS, STEP_SHARE, step_ns
    assert step_ns(0.14) == pytest.approx(0.14 * STEP_SHARE)
    assert step_ns(0.001) == STEP_MIN_NS
    assert step_ns(10.0) == STEP_MAX_NS


@pytest.mark.parametrize("slew", [0.0, -0.1, float("nan")])
def test_step_limit_refuses_a_slew_that_is_not_positive(slew):
    from atslice.characterise.arcs import step_ns
    with pytest.raises(SimulationError, match="not positive"):
        step_ns(slew)


def test_window_never_ends_inside_the_ramp():
    from atslice.characterise.arcs import LEAD_NS, timing
    rise, fall = timing(0.6, (0.1, 0.3), 0.01)
    assert rise.start == fall.start == pytest.approx(LEAD_NS)
    assert rise.end == pytest.approx(LEAD_NS + 1.0)
    assert fall.end == pytest.approx(LEAD_NS + 1.0)
    assert rise.stop == pytest.approx(LEAD_NS + 1.01)
    # a window that outlasts the ramp ends after it
    assert timing(0.06, (0.3, 0.3), 0.01)[0].end == pytest.approx(LEAD_NS + 0.05 + 0.3)


# worker pool

def test_jobs_are_cut_to_a_share_of_the_stage():
    from atslice.characterise.pool import PARTS_PER_WORKER, cut
    items = list(range(8))
    # the whole stage is these eight items; each job may hold total / (workers * parts)
    share = 8 / (2 * PARTS_PER_WORKER)
    assert [len(group) for group in cut(items, lambda _: 1, 8, 2)] == [share] * int(8 / share)
    # just past one share makes two jobs, exactly one share makes one
    assert len(cut(items[:3], lambda _: share / 3 + 1e-6, 8, 2)) == 2
    assert len(cut(items[:3], lambda _: share / 3, 8, 2)) == 1
    assert cut([], lambda _: 1, 8, 2) == []
    assert cut(items, lambda _: 1, 8, 1) == [items]


def test_pool_returns_results_in_order_and_raises_a_failure():
    from atslice.characterise.pool import run_all
    assert run_all([(1, lambda: "cheap"), (5, lambda: "dear")], 2) == ["cheap", "dear"]

    def fails():
        raise SimulationError("planted")
    with pytest.raises(SimulationError, match="planted"):
        run_all([(1, lambda: 1), (2, fails)], 2)


def test_run_counts_cpu_and_transients(tmp_path):
    from atslice.characterise.spice import run_counted
    values, usage = run_counted(DIVIDER.format(extra="tran 1n 100n\ntran 1n 100n"), tmp_path / "run", ["half"])
    assert values["half"] == pytest.approx(0.5)
    assert usage.transients == 2 and usage.processes == 1 and usage.cpu_s > 0


# benchmark

def test_benchmark_counts_every_transient_of_the_decks(tmp_path):
    from atslice.characterise.benchmark import transients_in
    (tmp_path / "probe").mkdir()
    (tmp_path / "probe" / "deck.sp").write_text("tran 1p 2n\nmeas tran d trig v(a)\n.tran 1p 1n\n")
    (tmp_path / "job0").mkdir()
    (tmp_path / "job0" / "deck.sp").write_text("* deck\ntran 5p 1n 0 5p\nop\n")
    assert transients_in(tmp_path) == 3


def test_benchmark_without_decks_fails(tmp_path):
    from atslice.characterise.benchmark import BenchmarkError, transients_in
    with pytest.raises(BenchmarkError, match="no deck.sp"):
        transients_in(tmp_path)


def test_benchmark_share_is_ours_over_the_reference():
    from atslice.characterise.benchmark import table
    slow = {("cell", "tt"): {"transients": 10, "cpu_s": 30.0, "wall_s": 31.0}}
    fast = {("cell", "tt"): {"transients": 20, "cpu_s": 10.0, "wall_s": 11.0}}
    lines, share = table(slow, fast)
    assert share == pytest.approx(1 / 3)
    assert "| cell | tt | 10 / 20 | 3.000 / 0.500 | 30.0 / 10.0 | 31.0 / 11.0 |" in lines
    assert table(fast, slow)[1] == pytest.approx(3.0)


@pytest.mark.parametrize("ours", [{}, {("cell", "ss"): {"transients": 1, "cpu_s": 1.0, "wall_s": 1.0}},
                                  {("cell", "tt"): {"transients": 0, "cpu_s": 1.0, "wall_s": 1.0}}])
def test_benchmark_with_other_or_empty_jobs_fails(ours):
    from atslice.characterise.benchmark import BenchmarkError, table
    reference = {("cell", "tt"): {"transients": 1, "cpu_s": 1.0, "wall_s": 1.0}}
    with pytest.raises(BenchmarkError):
        table(reference, ours)


def test_benchmark_command_that_fails_is_an_error(tmp_path):
    from atslice.characterise.benchmark import BenchmarkError, timed
    with pytest.raises(BenchmarkError, match="exited 3"):
        timed(["sh", "-c", "exit 3"], tmp_path)


# agreement with a reference run

def result(delay=0.1, energy=0.002, capacitance=0.005, arcs=1):
    """A one-cell result whose tables are 1 by 2 (loads 5 and 40 fF) and hold one value each."""
    tables = {name: [[delay, delay]] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tables.update({name: [[energy, energy]] for name in ("rise_energy", "fall_energy")})
    arc = {"input": "A", "output": "X", "when": "B", "sense": "negative_unate", **tables,
           "capacitance": {"rise": capacitance, "fall": capacitance}}
    return {"cell.tt.json": {"vdd": 1.2, "loads": [0.005, 0.04], "arcs": [dict(arc) for _ in range(arcs)]}}


def changed(base, arc, kind, value):
    copy = json.loads(json.dumps(base))
    copy["cell.tt.json"]["arcs"][arc][kind] = value
    return copy


@pytest.mark.parametrize("found,beyond", [(0.1004, 0), (0.1006, 1), (1.0049, 0), (1.0051, 1)])
def test_agreement_holds_delays_to_half_a_picosecond_or_half_a_percent(found, beyond):
    from atslice.characterise.benchmark import agreement
    wanted = 0.1 if found < 0.5 else 1.0
    reference = result(delay=wanted)
    ours = changed(reference, 0, "cell_rise", [[found, wanted]])
    assert agreement(reference, ours)[0] == beyond


@pytest.mark.parametrize("found,beyond", [(0.1009, 0), (0.1011, 1), (0.0991, 0), (0.0989, 1)])
def test_agreement_at_one_percent(found, beyond):
    from atslice.characterise.benchmark import agreement
    reference = result(delay=0.1)
    ours = changed(reference, 0, "fall_transition", [[0.1, found]])
    assert agreement(reference, ours, share=0.01)[0] == beyond


@pytest.mark.parametrize("shift,beyond", [(0.99, 0), (1.01, 1)])
def test_agreement_holds_energy_to_a_share_of_the_load_swing(shift, beyond):
    from atslice.characterise.benchmark import agreement
    reference = result(energy=0.002)
    # at 5 fF the bound is 0.5% of 0.002 pJ plus 5 fF times 1.44 V^2
    bound = 0.005 * (0.002 + 0.005 * 1.44)
    ours = changed(reference, 0, "fall_energy", [[0.002 + shift * bound, 0.002]])
    assert agreement(reference, ours)[0] == beyond


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_agreement_names_the_worst_of_unequal_misses_in_either_order(order):
    from atslice.characterise.benchmark import agreement
    reference = result(arcs=2)
    ours = changed(reference, order[0], "cell_fall", [[0.103, 0.1]])
    ours = changed(ours, order[1], "cell_fall", [[0.1, 0.102]])
    beyond, _, worst = agreement(reference, ours)
    assert beyond == 2
    share, where, missed = worst["cell_fall after the input's rise"]
    assert share == pytest.approx(6.0) and where.endswith("cell_fall [0][0]") and missed == 2


def test_agreement_tells_the_edges_apart():
    from atslice.characterise.benchmark import agreement
    reference = result()
    ours = changed(reference, 0, "cell_fall", [[0.103, 0.1]])
    ours = changed(ours, 0, "rise_transition", [[0.1, 0.1004]])
    worst = agreement(reference, ours)[2]
    assert worst["cell_fall after the input's rise"][2] == 1
    assert worst["rise_transition after the input's fall"][0] == pytest.approx(0.8)
    assert worst["rise_transition after the input's fall"][2] == 0


@pytest.mark.parametrize("sense,kind,edge", [("positive_unate", "cell_rise", "rise"),
                                             ("positive_unate", "fall_energy", "fall"),
                                             ("negative_unate", "rise_transition", "fall"),
                                             ("negative_unate", "cell_fall", "rise")])
def test_input_edge_follows_the_sense(sense, kind, edge):
    from atslice.characterise.benchmark import input_edge
    assert input_edge(sense, kind) == edge


def test_input_edge_of_a_non_unate_arc_fails():
    from atslice.characterise.benchmark import BenchmarkError, input_edge
    with pytest.raises(BenchmarkError, match="not unate"):
        input_edge("non_unate", "cell_rise")


@pytest.mark.parametrize("ours", [
    {"other.tt.json": result()["cell.tt.json"]},
    changed(result(), 0, "cell_rise", [[0.1]]),
    changed(result(), 0, "cell_rise", [[0.1, "x"]]),
    changed(result(), 0, "capacitance", {"rise": 0.005}),
    changed(result(), 0, "when", "!B"),
    changed(result(), 0, "sense", "positive_unate"),
])
def test_agreement_with_other_cells_tables_or_values_fails(ours):
    from atslice.characterise.benchmark import BenchmarkError, agreement
    with pytest.raises(BenchmarkError):
        agreement(result(), ours)


def test_agreement_without_results_or_with_a_garbled_one_fails(tmp_path):
    from atslice.characterise.benchmark import BenchmarkError, load_results
    with pytest.raises(BenchmarkError, match="no characterisation results"):
        load_results(tmp_path)
    (tmp_path / "cell.tt.json").write_text('{"vdd": 1.2,')
    with pytest.raises(BenchmarkError, match="not readable"):
        load_results(tmp_path)


def test_results_are_found_in_job_folders_once(tmp_path):
    from atslice.characterise.benchmark import BenchmarkError, load_results
    (tmp_path / "cell.tt").mkdir()
    (tmp_path / "cell.tt" / "cell.tt.json").write_text(json.dumps(result()["cell.tt.json"]))
    assert list(load_results(tmp_path)) == ["cell.tt.json"]
    (tmp_path / "cell.tt.json").write_text(json.dumps(result()["cell.tt.json"]))
    with pytest.raises(BenchmarkError, match="two results named cell.tt.json"):
        load_results(tmp_path)


@pytest.mark.parametrize("share", ["0", "1.5"])
def test_agreement_outside_a_share_of_zero_to_one_fails(tmp_path, share):
    from atslice.characterise.benchmark import main
    with pytest.raises(SystemExit) as stop:
        main(["--agreement", str(tmp_path), str(tmp_path), "--share", share])
    assert stop.value.code == 2
