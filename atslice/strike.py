"""First strike look at the flip-flop: a double-exponential current into each storage node."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from atslice.characterise.spice import SimulationError, header, load_corners, netlist, run
from atslice.tables import ROOT, load_rules

CELL = "atslice_tsdff_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
REPORT = ROOT / "reports" / "tsdff_strike.md"
PORTS = ("DP", "DN", "CK", "Q", "QN", "VDD", "VSS", "VSUB")
# each latch's four nodes and its output: the master's QM holds the last agreed value
STORAGE = ("PP_M", "NN_M", "QP_M", "QN_M", "QM", "PP_S", "NN_S", "QP_S", "QN_S", "QS")
CHARGE_FC = 100.0
BISECTION_STEPS = 8

# CK low until 2.5 ns, high from 2.5 to 7.5 ns, low to 12.5 ns, high again to the end.
# A strike while CK is high lands at 5 ns, while CK is low at 10 ns. Q is read just
# before each strike, at the end of the struck phase and after the next rising edge.
EDGE_NS = 0.05
RISES_NS = (2.5, 12.5)
FALL_NS = 7.5
STOP_NS = 15.0
STRIKE_NS = {"high": 5.0, "low": 10.0}
READS_NS = {"high": (4.9, 7.4, 14.9), "low": (9.9, 12.4, 14.9)}
STEP_NS = 0.001


@dataclass(frozen=True)
class Case:
    node: str
    sense: str
    phase: str
    data: int

    @property
    def label(self):
        return f"{self.node} {self.sense}, CK {self.phase}, D = {self.data}"


def directions(path=SCHEMATIC, cell=CELL):
    """{node: {"down", "up"}}: an NMOS drain or source on a node lets a strike pull it down, a PMOS one up."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no schematic")
    found, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif inside and words[:1] == [".ENDS"]:
            break
        elif inside and words and words[0][0].upper() == "M":
            if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise SimulationError(f"{path}: unreadable device line {line!r}")
            sense = "down" if words[5] == "sg13_lv_nmos" else "up"
            for node in (words[1], words[3]):
                found.setdefault(node.upper(), set()).add(sense)
    if not inside:
        raise SimulationError(f"{path}: no .SUBCKT {cell}")
    return found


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


def cases(senses):
    missing = [node for node in STORAGE if node not in senses]
    if missing:
        raise SimulationError(f"{CELL}: storage node {missing[0]} has no drain in the schematic")
    return [Case(node, sense, phase, data) for node in STORAGE for sense in sorted(senses[node])
            for phase in ("high", "low") for data in (0, 1)]


def amplitude(charge_fc, tau_rise_ps, tau_fall_ps):
    """Peak scale (A) of I(t) = A (exp(-t/tau_fall) - exp(-t/tau_rise)), whose integral is the charge."""
    if tau_fall_ps <= tau_rise_ps:
        raise SimulationError("the strike's fall time constant must exceed its rise time constant")
    return charge_fc * 1e-15 / ((tau_fall_ps - tau_rise_ps) * 1e-12)


def source(case, charge_fc, tau_rise_ps, tau_fall_ps):
    """An ngspice current source: EXP with both delays at the strike gives the double exponential."""
    amp = amplitude(charge_fc, tau_rise_ps, tau_fall_ps)
    node = f"xdut.{case.node.lower()}"
    start = STRIKE_NS[case.phase]
    ends = f"{node} 0" if case.sense == "down" else f"0 {node}"
    return (f"istrike {ends} exp(0 {amp:.6g} {start}n {tau_rise_ps}p {start}n {tau_fall_ps}p)")


def deck(case, charge_fc, corner, cell_netlist, taus):
    vdd = corner.vdd
    data = vdd if case.data else 0.0
    ramp = EDGE_NS
    clock = (f"pwl(0 0 {RISES_NS[0]}n 0 {RISES_NS[0] + ramp}n {vdd:g} {FALL_NS}n {vdd:g} "
             f"{FALL_NS + ramp}n 0 {RISES_NS[1]}n 0 {RISES_NS[1] + ramp}n {vdd:g})")
    reads = READS_NS[case.phase]
    lines = [f"* {CELL} strike: {case.label}, {charge_fc:g} fC", header(corner).rstrip(),
             f".include {Path(cell_netlist).resolve()}",
             "xdut dp dn ck q qn vdd vss vsub " + CELL,
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvsub vsub 0 0",
             f"vdp dp 0 {data:g}", f"vdn dn 0 {data:g}", f"vck ck 0 {clock}",
             "cq q 0 5f", "cqn qn 0 5f",
             source(case, charge_fc, *taus),
             ".control", f"tran {STEP_NS}n {STOP_NS}n"]
    lines += [f"meas tran q{index} find v(q) at={at}n" for index, at in enumerate(reads)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def upset(values, data, vdd):
    """Whether Q read wrong after the strike; a Q that was wrong before it voids the run."""
    expected = vdd if data else 0.0
    reads = [values[f"q{index}"] for index in range(3)]
    if abs(reads[0] - expected) > vdd / 2:
        raise SimulationError(f"Q was {reads[0]:.3f} V before the strike, not {expected:g} V")
    return any(abs(value - expected) > vdd / 2 for value in reads[1:])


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


def simulate(case, charge_fc, corner, cell_netlist, taus, folder):
    try:
        values = run(deck(case, charge_fc, corner, cell_netlist, taus), folder, ["q0", "q1", "q2"])
        return upset(values, case.data, corner.vdd)
    except SimulationError as error:
        raise SimulationError(f"{case.label}, {charge_fc:g} fC: {error}") from None


def study(corner, cell_netlist, taus, out, workers):
    """Every case at CHARGE_FC, and the critical charge of each case that flips."""
    all_cases = cases(directions())

    def one(indexed):
        index, case = indexed
        folder = Path(out) / f"case{index}"
        counter = iter(range(BISECTION_STEPS + 1))

        def flips(charge):
            return simulate(case, charge, corner, cell_netlist, taus, folder / f"run{next(counter)}")

        if not flips(CHARGE_FC):
            return case, None
        return case, critical_charge(flips, CHARGE_FC)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, enumerate(all_cases)))


def report(results, corner, taus, source_label):
    flipped = [(case, charge) for case, charge in results if charge is not None]
    lines = [
        f"# {CELL}: first strike look",
        "",
        f"Written by `python3 -m atslice.strike` from its runs at {corner.name} on {source_label}. "
        "Each storage node takes a double-exponential current "
        f"(tau_r {taus[0]:g} ps, tau_f {taus[1]:g} ps) of {CHARGE_FC:g} fC in each direction its drains allow, "
        "with the flip-flop holding 0 and 1 and the strike in either phase of CK. A case is upset when Q reads "
        "wrong at the end of the struck phase or after the next rising edge of CK, and then its charge is "
        f"bisected in {BISECTION_STEPS} steps; the figure is the least charge found to flip it.",
        "",
        f"{len(results)} cases, {len(flipped)} upset at {CHARGE_FC:g} fC.",
        "",
        "| node | pulls | CK | D | result |",
        "| --- | --- | --- | --- | --- |",
    ]
    for case, charge in results:
        result = f"no upset up to {CHARGE_FC:g} fC" if charge is None else f"upset from {charge:.1f} fC"
        lines.append(f"| {case.node} | {case.sense} | {case.phase} | {case.data} | {result} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.strike")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default=None, help="extracted netlist (default: build/extracted)")
    parser.add_argument("--schematic", action="store_true", help="run on the CDL, for a cell not drawn yet")
    parser.add_argument("--out", default="build/strike")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        corner = load_corners()[args.corner]
        rules = load_rules()
        taus = (rules["strike.tau_rise"], rules["strike.tau_fall"])
        if args.schematic:
            cell_netlist, label = schematic_netlist(Path(args.out)), f"the schematic (`cells/{CELL}.cdl`)"
        elif args.netlist:
            cell_netlist, label = Path(args.netlist), f"`{args.netlist}`"
        else:
            cell_netlist, label = netlist(CELL), f"the extracted netlist (`build/extracted/{CELL}.spice`)"
        results = study(corner, cell_netlist, taus, args.out, args.workers)
    except (SimulationError, KeyError) as error:
        print(f"atslice.strike: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report(results, corner, taus, label))
    for case, charge in results:
        if charge is not None:
            print(f"{case.label}: upset from {charge:.1f} fC")
    print(f"{len(results)} cases, {sum(1 for _, charge in results if charge is not None)} upset")
    return 0


if __name__ == "__main__":
    sys.exit(main())
