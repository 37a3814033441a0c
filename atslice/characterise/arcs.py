"""Delay, slew, energy, pin capacitance and leakage of one cell at one corner."""

from dataclasses import dataclass

from atslice.cdl import read_ports
from atslice.characterise.spice import header, netlist, run
from atslice.logic import FUNCTIONS, arcs, evaluate, parse, vectors
from atslice.tables import ROOT

# Table axes. The slew axis reaches past the largest output slew of the ss
# tables so a driven cell's input stays on its table.
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.6)
LOADS_PF = (0.005, 0.01, 0.02, 0.03, 0.04)

# kit thresholds: 50% delay, 20-80% slew, no derate
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Pin capacitance is taken from the arc runs at this table point.
CAPACITANCE_POINT = (2, 1)

STEP_NS = 0.005
LEAD_NS = 0.05
PROBE_WINDOW_NS = 5.0
SETTLE_SHARE = 0.99
# each transient edge gets this many times the slowest probed settling time
SETTLE_MARGIN = 1.5


def ramp_ns(slew):
    """Full-swing length of the straight ramp whose 20-80% time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


@dataclass
class Bench:
    cell: str
    corner: object
    ports: dict

    @property
    def inputs(self):
        return [pin for pin, direction in self.ports.items() if direction == "input"]

    @property
    def outputs(self):
        return [pin for pin, direction in self.ports.items() if direction == "output"]

    def deck(self, control):
        vdd = self.corner.vdd
        nodes = " ".join(pin.lower() for pin in self.ports)
        lines = [f"* {self.cell} characterisation at {self.corner.name}",
                 header(self.corner).rstrip(),
                 f".include {netlist(self.cell)}",
                 f"xdut {nodes} {self.cell}",
                 f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        if "VSUB" in self.ports:
            lines.append("vvsub vsub 0 0")
        for pin in self.inputs:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
        for pin in self.outputs:
            lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
        lines += [".control", *control, ".endc", ".end", ""]
        return "\n".join(lines)


def level(value, vdd):
    return vdd if value else 0.0


def constant(value):
    return f"[ 0 {value:g} 1 {value:g} ]"


def edge_names(arc):
    """Output edge on the input's rise, then on its fall."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def stimulus(bench, arc, slew, load, settle):
    """Control lines that raise the input, let it settle, drop it and let it settle."""
    vdd = bench.corner.vdd
    ramp = ramp_ns(slew)
    t1 = LEAD_NS
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    pin = arc.input.lower()
    lines = [f"alter @v{pin}[pwl] = [ 0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {vdd:g} "
             f"{t2:.6g}n {vdd:g} {t2 + ramp:.6g}n 0 ]"]
    for side, value in arc.state:
        lines.append(f"alter @v{side.lower()}[pwl] = {constant(level(value, vdd))}")
    for output in bench.outputs:
        lines.append(f"alter cload_{output.lower()} = {load:g}p")
    lines.append(f"tran {STEP_NS:g}n {stop:.6g}n")
    return lines, (t1, t2, stop)


def transient(bench, arc, tag, slew, load, settle):
    """One arc point: delay, slew, supply charge and input charge of both edges."""
    vdd = bench.corner.vdd
    lines, (t1, t2, stop) = stimulus(bench, arc, slew, load, settle)
    pin, out = arc.input.lower(), arc.output.lower()
    middle = DELAY_SHARE * vdd
    for number, (in_edge, out_edge) in enumerate(zip(("rise", "fall"), edge_names(arc)), 1):
        start, end = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if out_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        begin, finish = (t1, t2) if number == 1 else (t2, stop)
        lines += [
            f"meas tran {tag}_d{number} trig v({pin}) val={middle:g} {in_edge}=1 "
            f"targ v({out}) val={middle:g} {out_edge}=1",
            f"meas tran {tag}_s{number} trig v({out}) val={start:g} {out_edge}=1 "
            f"targ v({out}) val={end:g} {out_edge}=1",
            f"meas tran {tag}_q{number} integ i(vvdd) from={begin:.6g}n to={finish:.6g}n",
            f"meas tran {tag}_c{number} integ i(v{pin}) from={begin:.6g}n to={finish:.6g}n",
        ]
    # the last sample sits one step short of the end, where ngspice can still interpolate
    for number, at in enumerate((t1, t2, stop - STEP_NS)):
        lines.append(f"meas tran {tag}_i{number} find i(vvdd) at={at:.6g}n")
    names = [f"{tag}_{kind}{number}" for kind in "dsqc" for number in (1, 2)]
    names += [f"{tag}_i{number}" for number in range(3)]
    return lines, names, (t1, t2, stop)


def probe(bench, run_folder):
    """Slowest settling time in ns over every arc at the largest slew and load."""
    vdd = bench.corner.vdd
    control, names = [], []
    for index, arc in enumerate(arcs_of(bench.cell)):
        lines, _ = stimulus(bench, arc, SLEWS_NS[-1], LOADS_PF[-1], PROBE_WINDOW_NS)
        control += lines
        out, pin = arc.output.lower(), arc.input.lower()
        for number, (in_edge, out_edge) in enumerate(zip(("rise", "fall"), edge_names(arc)), 1):
            target = SETTLE_SHARE * vdd if out_edge == "rise" else (1 - SETTLE_SHARE) * vdd
            tag = f"p{index}_t{number}"
            control.append(f"meas tran {tag} trig v({pin}) val={DELAY_SHARE * vdd:g} {in_edge}=1 "
                           f"targ v({out}) val={target:g} {out_edge}=1")
            names.append(tag)
    values = run(bench.deck(control), run_folder, names)
    return max(values.values()) * 1e9


def arcs_of(cell):
    return arcs(FUNCTIONS[cell])


def measure(cell, corner, run_folder):
    """Every table, capacitance and leakage figure of a cell at one corner, in ns, pF, pJ and pW."""
    ports = read_ports(ROOT / "cells" / f"{cell}.cdl", cell)
    bench = Bench(cell, corner, ports)
    vdd = corner.vdd
    result = {"cell": cell, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
              "slews": list(SLEWS_NS), "loads": list(LOADS_PF), "arcs": [], "leakage": []}
    cell_arcs = arcs_of(cell)
    control, expected, plan = [], [], []
    if cell_arcs:
        settle = SETTLE_MARGIN * probe(bench, run_folder / "probe")
        result["settle_ns"] = settle
        for index, arc in enumerate(cell_arcs):
            for i, slew in enumerate(SLEWS_NS):
                for j, load in enumerate(LOADS_PF):
                    tag = f"a{index}_{i}_{j}"
                    lines, names, times = transient(bench, arc, tag, slew, load, settle)
                    control += lines
                    expected += names
                    plan.append((index, i, j, tag, times))

    # leakage last: a measure after an operating point would read the wrong plot
    for index, vector in enumerate(vectors_of(cell)):
        for pin, value in vector:
            control.append(f"alter @v{pin.lower()}[pwl] = {constant(level(value, vdd))}")
        control += ["op", f"let leak{index} = -i(vvdd)*{vdd:g}", f"print leak{index}"]
        expected.append(f"leak{index}")
    values = run(bench.deck(control), run_folder / "cell", expected)
    if cell_arcs:
        result["arcs"] = tables(cell_arcs, plan, values, vdd, FUNCTIONS[cell])
    for index, vector in enumerate(vectors_of(cell)):
        result["leakage"].append({"vector": dict(vector), "power_pw": values[f"leak{index}"] * 1e12})
    return result


def vectors_of(cell):
    function = FUNCTIONS[cell]
    return vectors(function) if function.inputs else [()]


def switching(function, arc):
    """Outputs that change with the arc's input, each as 'rise' or 'fall' for the input's rise."""
    found = {}
    for output, text in function.outputs.items():
        tree = parse(text)
        low = evaluate(tree, {**dict(arc.state), arc.input: 0})
        high = evaluate(tree, {**dict(arc.state), arc.input: 1})
        if low != high:
            found[output] = "rise" if high else "fall"
    return found


def tables(cell_arcs, plan, values, vdd, function):
    found = []
    shape = (len(SLEWS_NS), len(LOADS_PF))
    for arc in cell_arcs:
        found.append({"input": arc.input, "output": arc.output, "state": dict(arc.state),
                      "sense": arc.sense, "when": arc.when, "sdf_cond": arc.sdf_cond,
                      **{name: [[None] * shape[1] for _ in range(shape[0])] for name in (
                          "cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_energy", "fall_energy")},
                      "capacitance": {}})
    for index, i, j, tag, (t1, t2, stop) in plan:
        arc, entry = cell_arcs[index], found[index]
        load = LOADS_PF[j]
        leak = [values[f"{tag}_i{n}"] for n in range(3)]
        moved = switching(function, arc)
        for number, out_edge in enumerate(edge_names(arc), 1):
            begin, finish = (t1, t2) if number == 1 else (t2, stop)
            # supplied charge less the leakage over the window, as energy
            leakage = -(leak[number - 1] + leak[number]) / 2 * (finish - begin) * 1e-9
            energy = (-values[f"{tag}_q{number}"] - leakage) * vdd * 1e12
            # Every loaded output that rises draws its CV2 from the supply, and where
            # two outputs switch together each arc's table carries half of what is left.
            rising = [output for output, edge in moved.items() if (edge == "rise") == (number == 1)]
            energy = (energy - len(rising) * load * vdd * vdd) / len(moved)
            delay = values[f"{tag}_d{number}"] * 1e9
            slew = values[f"{tag}_s{number}"] * 1e9
            prefix = "cell_rise" if out_edge == "rise" else "cell_fall"
            entry[prefix][i][j] = delay
            entry[f"{out_edge}_transition"][i][j] = slew
            entry[f"{out_edge}_energy"][i][j] = energy
            if (i, j) == CAPACITANCE_POINT:
                in_edge = "rise" if number == 1 else "fall"
                entry["capacitance"][in_edge] = abs(values[f"{tag}_c{number}"]) / vdd * 1e12
    return found
