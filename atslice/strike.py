"""Strike study of the flip-flop: a double-exponential current into each internal net."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from atslice.characterise.spice import (SimulationError, Usage, header, load_corners, netlist,
                                        run_counted)
from atslice.tables import ROOT, load_rules

CELL = "atslice_tsdff_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
REPORT = ROOT / "reports" / "tsdff_strike.md"
PORTS = ("DP", "DN", "CK", "Q", "QN", "VDD", "VSS", "VSUB")
MODELS = {"sg13_lv_nmos": "down", "sg13_lv_pmos": "up"}
CHARGES_FC = (100.0, 500.0)
BISECTION_STEPS = 12
PHASES = ("high", "low")

EDGE_NS = 0.05
READ_AHEAD_NS = 0.05
LOAD_FF = 5


@dataclass(frozen=True)
class Schedule:
    """Times (ns) of one case's stimulus: CK rises, falls and rises again, and D may change once."""
    first_rise: float
    change: float
    fall: float
    strike: float
    second_rise: float
    stop: float

    def reads(self, phase):
        """Q is read just before the strike, at the end of the struck phase and after the next rise."""
        end = self.fall if phase == "high" else self.second_rise
        return (self.strike - READ_AHEAD_NS, end - READ_AHEAD_NS, self.stop - READ_AHEAD_NS)


# The first rise stores the bit, and D takes the case's value while CK is high, so the master
# keeps the stored bit. Each strike comes 0.6 ns after the last edge before it, its phase lasts
# 1.5 ns more, and the last read is 0.75 ns after the next rise (CK to Q is 0.57 ns at ss after extraction).
SCHEDULES = {
    "high": Schedule(first_rise=0.2, change=0.6, strike=1.2, fall=2.7, second_rise=3.5, stop=4.3),
    "low": Schedule(first_rise=0.2, change=0.6, fall=1.0, strike=1.6, second_rise=3.1, stop=3.9),
}


@dataclass(frozen=True)
class Stepping:
    """A step limit (ps) for the whole run, and breakpoints (ps after the strike)."""
    limit_ps: float
    breakpoints_ps: tuple = ()

    def lines(self, strike_ns, stop_ns):
        """(netlist lines, tran line)."""
        lines = []
        if self.breakpoints_ps:
            times = " ".join(f"{strike_ns * 1e3 + offset:g}p 0" for offset in self.breakpoints_ps)
            lines += [f"vbreak break 0 pwl(0 0 {times})", "rbreak break 0 1"]
        return lines, f"tran {self.limit_ps:g}p {stop_ns:g}n 0 {self.limit_ps:g}p"


# ngspice keeps its step at the limit through a strike, because the charges of these nodes are
# far below its default charge tolerance (chgtol, 10 fC). A dummy source's breakpoints shorten
# it instead: after each one the step restarts at a tenth of the spacing, and the spacing grows
# as the current decays. The report's step check compares a few cases with a 1 ps limit.
BREAKPOINTS_PS = (0, 2, 4, 6, 8, 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320, 480)
STEPPING = Stepping(10.0, BREAKPOINTS_PS)
REFERENCE = Stepping(1.0)


@dataclass(frozen=True)
class Case:
    node: str
    sense: str
    phase: str
    stored: int
    data: int

    @property
    def equal(self):
        return self.data == self.stored

    @property
    def label(self):
        return f"{self.node} {self.sense}, CK {self.phase}, Q = {self.stored}, D = {self.data}"

    def expected(self):
        """Q before the strike, at the end of the struck phase and after the next rising edge."""
        return self.stored, self.stored, self.data


# --- nets and cases ---

def subcircuit(path=SCHEMATIC, cell=CELL):
    """(ports, devices) of the cell's .SUBCKT, each device as (name, drain, gate, source, bulk, model)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no schematic")
    statements = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)

    ports, devices = None, []
    for statement in statements:
        words = statement.split()
        keyword = words[0].upper()
        if ports is None:
            if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell:
                ports = tuple(word.upper() for word in words[2:])
        elif keyword == ".ENDS":
            return ports, devices
        elif (keyword[0] == "M" and len(words) >= 6 and words[5] in MODELS
              and all("=" in word for word in words[6:])):
            devices.append((words[0], *(word.upper() for word in words[1:5]), words[5]))
        else:
            raise SimulationError(f"{path}: unreadable line in {cell}: {statement!r}")
    if ports is None:
        raise SimulationError(f"{path}: no .SUBCKT {cell}")
    raise SimulationError(f"{path}: no .ENDS for {cell}")


def directions(path=SCHEMATIC, cell=CELL):
    """{net: senses} for every internal net: an NMOS drain or source lets a strike pull it down, a PMOS one up."""
    ports, devices = subcircuit(path, cell)
    if ports != PORTS:
        raise SimulationError(f"{path}: ports of {cell} are {' '.join(ports)}, not {' '.join(PORTS)}")
    found = {net: set() for device in devices for net in device[1:5] if net not in PORTS}
    for _, drain, _, source_net, _, model in devices:
        for net in (drain, source_net):
            if net in found:
                found[net].add(MODELS[model])
    bare = sorted(net for net, senses in found.items() if not senses)
    if bare:
        raise SimulationError(f"{path}: internal net {bare[0]} has no drain or source to strike")
    return found


def cases(senses):
    return [Case(node, sense, phase, stored, data)
            for node in sorted(senses) for sense in sorted(senses[node]) for phase in PHASES
            for stored in (0, 1) for data in (stored, 1 - stored)]


def schematic_netlist(folder, path=SCHEMATIC):
    """The CDL as ngspice takes it: the kit's MOS models are subcircuits, so M becomes XM."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("M"):
            line = "X" + line.replace(" m=1", "")
        lines.append(line)
    out = Path(folder) / f"{CELL}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def check_nodes(cell_netlist, nodes):
    """Every node must be a net of the simulated netlist, because a strike into a name that is
    not there would make a new node of its own and never reach the cell."""
    path = Path(cell_netlist)
    words = set()
    for line in path.read_text().splitlines():
        if line.strip() and line.lstrip()[0] not in "*.":
            words.update(word.upper() for word in line.split() if "=" not in word)
    missing = sorted(set(nodes) - words)
    if missing:
        raise SimulationError(f"{path}: no net {missing[0]} of the schematic")


# --- the deck ---

def amplitude(charge_fc, tau_rise_ps, tau_fall_ps):
    """Peak scale (A) of I(t) = A (exp(-t/tau_fall) - exp(-t/tau_rise)), whose integral is the charge."""
    if tau_fall_ps <= tau_rise_ps:
        raise SimulationError("the strike's fall time constant must exceed its rise time constant")
    return charge_fc * 1e-15 / ((tau_fall_ps - tau_rise_ps) * 1e-12)


def source(case, charge_fc, tau_rise_ps, tau_fall_ps):
    """An ngspice current source: EXP with both delays at the strike gives the double exponential."""
    amp = amplitude(charge_fc, tau_rise_ps, tau_fall_ps)
    node = f"xdut.{case.node.lower()}"
    start = SCHEDULES[case.phase].strike
    ends = f"{node} 0" if case.sense == "down" else f"0 {node}"
    return f"istrike {ends} exp(0 {amp:.6g} {start}n {tau_rise_ps}p {start}n {tau_fall_ps}p)"


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def clock(schedule, vdd):
    points = [(0, 0)]
    for time, level in ((schedule.first_rise, vdd), (schedule.fall, 0), (schedule.second_rise, vdd)):
        points += [(time, vdd - level), (time + EDGE_NS, level)]
    return pwl(points)


def data(case, vdd):
    before, after = case.stored * vdd, case.data * vdd
    change = SCHEDULES[case.phase].change
    return pwl([(0, before), (change, before), (change + EDGE_NS, after)])


def deck(case, charge_fc, corner, cell_netlist, taus, stepping=STEPPING):
    vdd = corner.vdd
    schedule = SCHEDULES[case.phase]
    reads = schedule.reads(case.phase)
    lines = [f"* {CELL} strike: {case.label}, {charge_fc:g} fC", header(corner).rstrip(),
             f".include {Path(cell_netlist).resolve()}",
             "xdut dp dn ck q qn vdd vss vsub " + CELL,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvsub vsub 0 0",
             f"vdp dp 0 {data(case, vdd)}", f"vdn dn 0 {data(case, vdd)}",
             f"vck ck 0 {clock(schedule, vdd)}",
             f"cq q 0 {LOAD_FF}f", f"cqn qn 0 {LOAD_FF}f",
             source(case, charge_fc, *taus)]
    options, tran = stepping.lines(schedule.strike, schedule.stop)
    lines += options + [".control", tran]
    lines += [f"meas tran q{index} find v(q) at={at:g}n" for index, at in enumerate(reads)]
    for name, kind in (("qlow", "min"), ("qhigh", "max")):
        lines.append(f"meas tran {name} {kind} v(q) from={schedule.strike:g}n to={reads[1]:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# --- reading the runs ---

MEASURES = ("q0", "q1", "q2", "qlow", "qhigh")


@dataclass(frozen=True)
class Reading:
    upset: bool
    glitch: bool


def upset(values, case, vdd):
    """Whether Q read wrong after the strike. A Q that was wrong before it voids the run."""
    reads = [values[f"q{index}"] for index in range(3)]
    wrong = [abs(value - bit * vdd) > vdd / 2 for value, bit in zip(reads, case.expected())]
    if wrong[0]:
        raise SimulationError(f"Q was {reads[0]:.3f} V before the strike, not {case.stored * vdd:g} V")
    return any(wrong[1:])


def glitch(values, case, vdd):
    """Whether Q crossed mid-rail at any time between the strike and the end of the struck phase."""
    return values["qlow"] < vdd / 2 if case.stored else values["qhigh"] > vdd / 2


def critical_charge(flips, high, steps=BISECTION_STEPS):
    """Least charge (fC) in (0, high] that flips, by bisection with a fixed count of steps."""
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


# --- runs ---

@dataclass
class Outcome:
    case: Case
    readings: dict
    critical_fc: float | None = None
    glitch_fc: float | None = None
    usage: Usage = field(default_factory=Usage)

    @property
    def flipped(self):
        return self.critical_fc is not None


def simulate(case, charge_fc, corner, cell_netlist, taus, folder, stepping=STEPPING):
    """(Reading, Usage) of one run."""
    try:
        values, usage = run_counted(deck(case, charge_fc, corner, cell_netlist, taus, stepping), folder,
                                    list(MEASURES))
        return Reading(upset(values, case, corner.vdd), glitch(values, case, corner.vdd)), usage
    except SimulationError as error:
        raise SimulationError(f"{corner.name}, {case.label}, {charge_fc:g} fC: {error}") from None


def lowest(readings, kind):
    return next((charge for charge in CHARGES_FC if getattr(readings[charge], kind)), None)


def strike_case(case, corner, cell_netlist, taus, folder, stepping=STEPPING, glitches=False):
    """Every charge of CHARGES_FC, then the critical charge below the lowest that flips and, with
    glitches, the least charge that glitches Q below the lowest that does."""
    usage, runs = Usage(), iter(range(len(CHARGES_FC) + 2 * BISECTION_STEPS))

    def reading(charge):
        result, used = simulate(case, charge, corner, cell_netlist, taus,
                                Path(folder) / f"run{next(runs)}", stepping)
        usage.add(used)
        return result

    outcome = Outcome(case, {charge: reading(charge) for charge in CHARGES_FC}, usage=usage)
    high = lowest(outcome.readings, "upset")
    if high is not None:
        outcome.critical_fc = critical_charge(lambda charge: reading(charge).upset, high)
    high = lowest(outcome.readings, "glitch")
    if glitches and high is not None:
        outcome.glitch_fc = critical_charge(lambda charge: reading(charge).glitch, high)
    return outcome


def folder_name(case):
    return f"{case.node.lower()}_{case.sense}_{case.phase}_q{case.stored}_d{case.data}"


def pool_map(function, items, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(function, items))


# --- split inputs ---

# CK stays low, so the master is open. DP and DN start at 0, then DP rises (split), DN rises
# (both 1) and DN falls again (split after a stored 1). The current is averaged over the last
# nanosecond of each state and over a nanosecond 5 ns earlier, because after a stored 0 one
# ring node of the master is left floating and still drifts.
SPLIT_HOLD_NS = 10.0
SPLIT_WINDOWS_NS = (6.0, 1.0)
SPLIT_STATES = (("equal 0", 0, 0), ("split after 0", 1, 0), ("equal 1", 1, 1), ("split after 1", 1, 0))


def split_deck(corner, cell_netlist, stepping=STEPPING):
    vdd = corner.vdd
    waves = {"dp": [], "dn": []}
    for index, (_, dp, dn) in enumerate(SPLIT_STATES):
        start = index * SPLIT_HOLD_NS
        for name, bit in (("dp", dp), ("dn", dn)):
            waves[name] += [(start, bit * vdd), (start + SPLIT_HOLD_NS - EDGE_NS, bit * vdd)]
    stop = len(SPLIT_STATES) * SPLIT_HOLD_NS - EDGE_NS
    lines = [f"* {CELL} supply current with split inputs, CK low", header(corner).rstrip(),
             f".include {Path(cell_netlist).resolve()}",
             "xdut dp dn ck q qn vdd vss vsub " + CELL,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvsub vsub 0 0", "vck ck 0 0",
             f"vdp dp 0 {pwl(waves['dp'])}", f"vdn dn 0 {pwl(waves['dn'])}",
             f"cq q 0 {LOAD_FF}f", f"cqn qn 0 {LOAD_FF}f",
             ".control", f"tran {stepping.limit_ps:g}p {stop:g}n 0 {stepping.limit_ps:g}p"]
    for index in range(len(SPLIT_STATES)):
        end = (index + 1) * SPLIT_HOLD_NS - EDGE_NS
        for window, before in enumerate(SPLIT_WINDOWS_NS):
            lines.append(f"meas tran supply{index}_{window} avg i(vvdd) "
                         f"from={end - before:g}n to={end - before + 1:g}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def split_current(corner, cell_netlist, folder, stepping=STEPPING):
    """({state: (earlier, late) supply current in uA}, Usage)."""
    names = [[f"supply{index}_{window}" for window in range(len(SPLIT_WINDOWS_NS))]
             for index in range(len(SPLIT_STATES))]
    try:
        values, usage = run_counted(split_deck(corner, cell_netlist, stepping), folder,
                                    [name for pair in names for name in pair])
    except SimulationError as error:
        raise SimulationError(f"{corner.name}, split inputs: {error}") from None
    # ngspice counts a source's current into its positive terminal, so the supply's is negative
    return {state[0]: tuple(-values[name] * 1e6 for name in pair)
            for state, pair in zip(SPLIT_STATES, names)}, usage


# --- the study ---

@dataclass
class CornerStudy:
    corner: object
    outcomes: list
    split: dict
    checks: list
    usage: Usage
    stepping: Stepping


def step_check_cases(outcomes, count):
    """A few cases with a threshold to compare: the flipped ones of lowest and highest critical
    charge, then cases whose Q glitched at 100 fC and at 500 fC only, taken in turn, one a node."""
    flipped = sorted((item for item in outcomes if item.flipped), key=lambda item: item.critical_fc)
    groups = [[item.case for item in flipped[:1] + flipped[-1:]]]
    for charge in CHARGES_FC:
        groups.append([item.case for item in outcomes
                       if not item.flipped and lowest(item.readings, "glitch") == charge])
    picks, nodes = [], set()
    while len(picks) < count and any(groups):
        for group in groups:
            while group and (group[0] in picks or group[0].node in nodes):
                group.pop(0)
            if group and len(picks) < count:
                picks.append(group.pop(0))
                nodes.add(picks[-1].node)
    return picks


def study(corner, cell_netlist, taus, out, workers, stepping=STEPPING, checks=4, schematic=SCHEMATIC):
    folder = Path(out) / corner.name
    senses = directions(schematic)
    check_nodes(cell_netlist, senses)
    split, usage = split_current(corner, cell_netlist, folder / "split", stepping)

    outcomes = pool_map(lambda case: strike_case(case, corner, cell_netlist, taus,
                                                 folder / folder_name(case), stepping),
                        cases(senses), workers)

    # step check: each picked case again with its glitch threshold, at the study's step and at 1 ps
    picks = step_check_cases(outcomes, checks) if stepping != REFERENCE else []
    jobs = [(case, name, kind) for case in picks
            for name, kind in (("check", stepping), ("reference", REFERENCE))]
    reruns = pool_map(lambda job: strike_case(job[0], corner, cell_netlist, taus,
                                              folder / job[1] / folder_name(job[0]), job[2], glitches=True),
                      jobs, workers)
    for outcome in outcomes + reruns:
        usage.add(outcome.usage)
    return CornerStudy(corner, outcomes, split, list(zip(reruns[::2], reruns[1::2])), usage, stepping)


# --- the report ---

def charge_text(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f} fC"


def result_text(outcome):
    if not outcome.flipped:
        return f"no upset up to {max(CHARGES_FC):g} fC"
    return f"upset from {outcome.critical_fc:.1f} fC"


def glitch_text(outcome):
    charge = lowest(outcome.readings, "glitch")
    if charge is None:
        return "none"
    return f"at {charge:g} fC" if charge == CHARGES_FC[0] else f"at {charge:g} fC, not {CHARGES_FC[0]:g}"


def case_columns(case):
    return f"{case.node} | {case.sense} | {case.stored} | {case.phase} | {'equal' if case.equal else 'different'}"


def report(studies, taus, source_label, schematic=False):
    corners = [item.corner.name for item in studies]
    names = " and ".join(corners)
    by_corner = [{outcome.case: outcome for outcome in item.outcomes} for item in studies]
    all_cases = [outcome.case for outcome in studies[0].outcomes]
    schedule_high, schedule_low = SCHEDULES["high"], SCHEDULES["low"]
    reads_high, reads_low = schedule_high.reads("high"), schedule_low.reads("low")
    lines = [
        f"Generated by `python3 -m atslice.strike` from {source_label} at {names}.",
        "",
        f"# {CELL} strikes",
        "",
        f"Every internal net of the cell takes a double-exponential current (tau_r {taus[0]:g} ps, "
        f"tau_f {taus[1]:g} ps) of {' and '.join(f'{charge:g}' for charge in CHARGES_FC)} fC, in each "
        "direction its drains allow (down where an NMOS drain or source sits on it, up where a PMOS one "
        "does). Each net and direction is struck with the flip-flop holding 0 and 1, while CK is high "
        "(master holding, slave open) and while it is low (master open, slave holding), and with D "
        "(DP = DN) equal to the stored Q or changed to the other value after the bit is stored. While "
        "CK is high the bit is stored by the edge that opens the struck phase, so D changes within "
        f"that phase, before the strike. Each output is loaded with {LOAD_FF} fF"
        + (", and the nets of the schematic carry no wiring capacitance." if schematic else "."),
        "",
        "| event (ns) | strike while CK is high | strike while CK is low |",
        "| --- | --- | --- |",
        f"| CK rises, storing the bit | {schedule_high.first_rise:g} | {schedule_low.first_rise:g} |",
        f"| D takes the case's value | {schedule_high.change:g} | {schedule_low.change:g} |",
        f"| CK falls | {schedule_high.fall:g} | {schedule_low.fall:g} |",
        f"| strike | {schedule_high.strike:g} | {schedule_low.strike:g} |",
        f"| CK rises again | {schedule_high.second_rise:g} | {schedule_low.second_rise:g} |",
        f"| Q read: before the strike, end of the struck phase, after the next rise | "
        f"{', '.join(f'{time:g}' for time in reads_high)} | {', '.join(f'{time:g}' for time in reads_low)} |",
        "",
        "Q must hold the stored bit at the first read, or the run is void, and the stored bit at the "
        "second. At the third it must equal D. A case is upset when the second or third read is wrong, "
        f"and then its critical charge is bisected in {BISECTION_STEPS} steps between 0 and the lowest "
        "charge that upset it. A Q glitch is a crossing of mid-rail by Q between the strike and the "
        "second read that is gone by that read.",
        "",
        "## Split inputs",
        "",
        f"With CK low, each state of DP and DN is held for {SPLIT_HOLD_NS:g} ns and the current from VDD "
        "averaged over the last nanosecond. The states follow each other in the order below, so the "
        f"second split comes after a stored 1. The figure in parentheses is the average {SPLIT_WINDOWS_NS[0] - SPLIT_WINDOWS_NS[1]:g} ns "
        "earlier, which shows how far the current still drifts.",
        "",
        "| state | DP | DN | " + " | ".join(f"{name} (uA)" for name in corners) + " |",
        "| --- | --- | --- | " + " | ".join("---" for _ in corners) + " |",
    ]
    for name, dp, dn in SPLIT_STATES:
        figures = [item.split[name] for item in studies]
        lines.append(f"| {name} | {dp} | {dn} | "
                     + " | ".join(f"{late:.3g} ({earlier:.3g})" for earlier, late in figures) + " |")

    lines += ["", "## Summary", "",
              "The runs and CPU seconds of each corner include the split deck and the step check.", "",
              "| corner | cases | " + " | ".join(f"upsets at {charge:g} fC" for charge in CHARGES_FC) + " | "
              + " | ".join(f"Q glitches at {charge:g} fC" for charge in CHARGES_FC) + " | ngspice runs | CPU s |",
              "| --- | --- | " + " | ".join("---" for _ in range(2 * len(CHARGES_FC))) + " | --- | --- |"]
    for item in studies:
        upsets = [sum(outcome.readings[charge].upset for outcome in item.outcomes) for charge in CHARGES_FC]
        glitches = [sum(outcome.readings[charge].glitch for outcome in item.outcomes) for charge in CHARGES_FC]
        lines.append(f"| {item.corner.name} | {len(item.outcomes)} | " + " | ".join(map(str, upsets + glitches))
                     + f" | {item.usage.processes} | {item.usage.cpu_s:.0f} |")

    lines += ["", "## Upsets", ""]
    flipped = [(item.corner.name, outcome) for item in studies for outcome in item.outcomes if outcome.flipped]
    if flipped:
        lines += ["| corner | node | pulls | Q | CK | D | critical charge |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {name} | {case_columns(outcome.case)} | {outcome.critical_fc:.1f} fC |"
                  for name, outcome in flipped]
    else:
        lines.append(f"No case was upset at {' or at '.join(f'{charge:g}' for charge in CHARGES_FC)} fC, "
                     f"at {' or '.join(corners)}.")

    lines += ["", "## Q glitches", "",
              "Cases whose Q glitched at either corner, with the lowest charge that glitched it.", "",
              "| node | pulls | Q | CK | D | " + " | ".join(corners) + " |",
              "| --- | --- | --- | --- | --- | " + " | ".join("---" for _ in corners) + " |"]
    for case in all_cases:
        texts = [glitch_text(outcomes[case]) for outcomes in by_corner]
        if any(text != "none" for text in texts):
            lines.append(f"| {case_columns(case)} | " + " | ".join(texts) + " |")

    stepping = studies[0].stepping
    breakpoints = ", ".join(f"{offset:g}" for offset in stepping.breakpoints_ps)
    lines += ["", "## Step check", "",
              f"The runs take a step limit of {stepping.limit_ps:g} ps"
              + (f", with breakpoints {breakpoints} ps after the strike. " if breakpoints else ". ")
              + "A few cases are run again, at that step and with a 1 ps limit, with their thresholds "
              "bisected both ways, and their outcomes at each charge compared. The bisection resolves "
              + " and ".join(f"{charge / 2 ** BISECTION_STEPS:.3f} fC below {charge:g} fC" for charge in CHARGES_FC)
              + ".",
              "",
              "| corner | case | threshold | study step | 1 ps | change | outcomes agree |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    if not any(item.checks for item in studies):
        lines[-4:] = [lines[-4].split(" A few")[0] + " No case was run again at 1 ps."]
    for item in studies:
        for check, reference in item.checks:
            agree = "yes" if check.readings == reference.readings else "no"
            for kind, ours, theirs in (("upset", check.critical_fc, reference.critical_fc),
                                       ("Q glitch", check.glitch_fc, reference.glitch_fc)):
                if ours is None and theirs is None:
                    continue
                change = ("" if ours is None or theirs is None
                          else f"{100 * (ours - theirs) / theirs:+.1f}%")
                lines.append(f"| {item.corner.name} | {check.case.label} | {kind} | {charge_text(ours, 2)} | "
                             f"{charge_text(theirs, 2)} | {change} | {agree} |")

    lines += ["", "## All cases", "",
              "| node | pulls | Q | CK | D | " + " | ".join(corners) + " |",
              "| --- | --- | --- | --- | --- | " + " | ".join("---" for _ in corners) + " |"]
    for case in all_cases:
        lines.append(f"| {case_columns(case)} | "
                     + " | ".join(result_text(outcomes[case]) for outcomes in by_corner) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.strike")
    parser.add_argument("--corner", action="append", help="a corner of the limits file, or all (repeatable)")
    parser.add_argument("--netlist", default=None, help="extracted netlist (default: build/extracted)")
    parser.add_argument("--schematic", action="store_true", help="run on the CDL, for a cell not drawn yet")
    parser.add_argument("--out", default="build/strike")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--step-ps", type=float, default=None, help="a uniform step limit in place of the breakpoints")
    parser.add_argument("--checks", type=int, default=4, help="cases per corner run again at 1 ps")
    args = parser.parse_args(argv)
    usage = Usage()
    try:
        known = load_corners()
        names = args.corner or ["tt"]
        names = list(known) if "all" in names else list(dict.fromkeys(names))
        unknown = [name for name in names if name not in known]
        if unknown:
            raise SimulationError(f"no corner {unknown[0]} (known: {', '.join(known)})")
        rules = load_rules()
        taus = (rules["strike.tau_rise"], rules["strike.tau_fall"])
        if args.schematic:
            cell_netlist, label = schematic_netlist(Path(args.out)), f"the schematic (`cells/{CELL}.cdl`)"
        elif args.netlist:
            cell_netlist, label = Path(args.netlist), f"`{args.netlist}`"
        else:
            cell_netlist, label = netlist(CELL), f"the extracted netlist (`build/extracted/{CELL}.spice`)"
        stepping = STEPPING if args.step_ps is None else Stepping(args.step_ps)
        studies = []
        for name in names:
            studies.append(study(known[name], cell_netlist, taus, args.out, args.workers, stepping, args.checks))
            usage.add(studies[-1].usage)
    except (SimulationError, KeyError) as error:
        print(f"atslice.strike: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report(studies, taus, label, args.schematic))
    for item in studies:
        for outcome in item.outcomes:
            if outcome.flipped:
                print(f"{item.corner.name}, {outcome.case.label}: upset from {outcome.critical_fc:.1f} fC")
        print(f"{item.corner.name}: {len(item.outcomes)} cases, "
              f"{sum(outcome.flipped for outcome in item.outcomes)} upset")
    print(f"{usage.processes} ngspice runs, {usage.cpu_s:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
