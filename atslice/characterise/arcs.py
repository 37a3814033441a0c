"""Delay, slew, energy, pin capacitance and leakage of one cell at one corner."""

from dataclasses import dataclass, field

from atslice.cdl import read_ports
from atslice.characterise.spice import SimulationError, header, netlist, run_counted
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

LEAD_NS = 0.01

# settling: an output within 1% of its rail has settled
SETTLE_SHARE = 0.99
PROBE_WINDOW_NS = 2.0
PROBE_STEP_NS = 0.03
# each edge's window, from the input's 50% crossing, against its estimated settling time
WINDOW_MARGIN = 1.1

# Step control. With the kit's OSDI models ngspice keeps its step at the
# limit through an edge unless a breakpoint asks for less, so the limit of a
# point follows its estimated output slew. The ramp's middle is a breakpoint
# too. The reference run of the tests checks this against a 1 ps limit.
STEP_SHARE = 1 / 14
STEP_MIN_NS = 0.005
STEP_MAX_NS = 0.025
RAMP_PIECES = 2
INSIDE_FACTOR = 3.0


def ramp_ns(slew):
    """Full-swing length of the straight ramp whose 20-80% time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def step_ns(output_slew):
    """Largest internal step for a point whose output slew is about output_slew (ns)."""
    if not output_slew > 0:
        raise SimulationError(f"output slew {output_slew} ns is not positive")
    return min(STEP_MAX_NS, max(STEP_MIN_NS, round(output_slew * STEP_SHARE, 4)))


def tran_line(step, stop):
    return f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n"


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

    def saved(self):
        """Only the vectors that are measured: pins, the supply current and the input currents."""
        voltages = " ".join(pin.lower() for pin in self.inputs + self.outputs)
        currents = " ".join(f"v{pin.lower()}#branch" for pin in self.inputs)
        return f"save {voltages} vvdd#branch {currents}"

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
        # Gmin stepping finds every operating point of these cells, and trying plain
        # Newton first only costs iterations at each of the many transients.
        lines += [".control", "option noopiter", self.saved(), *control, ".endc", ".end", ""]
        return "\n".join(lines)


def level(value, vdd):
    return vdd if value else 0.0


def constant(value):
    return f"[ 0 {value:g} 1 {value:g} ]"


def output_edges(sense):
    """Output edge on the input's rise, then on its fall, for a unate sense."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def edge_names(arc):
    return output_edges(arc.sense)


def slew_levels(vdd, out_edge):
    """The output's levels where its slew starts and ends on this edge."""
    return (SLEW_LOW * vdd, SLEW_HIGH * vdd) if out_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)


def arc_name(arc):
    return f"{arc.input}->{arc.output}" + (f" when {arc.when}" if arc.when else "")


@dataclass
class Timing:
    """One input edge in its own transient, from the DC operating point before it, in ns.

    Some nodes of our cells float after an edge and drift for far longer than any
    window, so an edge that followed another one in the same transient would have
    a delay that depends on the gap between them. From the operating point every
    edge starts from the settled circuit, as signoff's own runs do. The window runs
    from the edge's 50% crossing and never ends inside the ramp.
    """
    ramp: float
    window: float
    step: float

    @property
    def start(self):
        return LEAD_NS

    @property
    def end(self):
        return max(self.start + self.ramp / 2 + self.window, self.start + self.ramp)

    @property
    def stop(self):
        return self.end + self.step


def timing(slew, windows, step):
    """The input's rise and its fall at one point, each its own transient."""
    return tuple(Timing(ramp_ns(slew), window, step) for window in windows)


def corners(start, ramp, low, high):
    """PWL corners of one edge: the ramp in RAMP_PIECES straight pieces. Each corner is a
    breakpoint, after which ngspice takes a short step."""
    return [(start + ramp * k / RAMP_PIECES, low + (high - low) * k / RAMP_PIECES) for k in range(RAMP_PIECES + 1)]


def wave(times, low, high):
    """The input's PWL list for one edge, from the level low to the level high."""
    points = [(0, low)] + corners(times.start, times.ramp, low, high)
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)


def held(bench, state, load):
    """Control lines that hold the side inputs and set every output's load."""
    vdd = bench.corner.vdd
    lines = [f"alter @v{side.lower()}[pwl] = {constant(level(value, vdd))}" for side, value in state]
    lines += [f"alter cload_{output.lower()} = {load:g}p" for output in bench.outputs]
    return lines


def edge(bench, pin, number, times):
    """Control lines of one edge of the input (1 the rise, 2 the fall) and its transient."""
    vdd = bench.corner.vdd
    low, high = (0, vdd) if number == 1 else (vdd, 0)
    return [f"alter @v{pin.lower()}[pwl] = [ {wave(times, low, high)} ]", tran_line(times.step, times.stop)]


def stimuli(cell_arcs):
    """Arcs grouped by the stimulus that drives them: {(input, side state): [(index, arc)]}.

    Outputs that switch on the same input in the same side state (the full adder's S
    and CO) are measured from one transient.
    """
    found = {}
    for index, arc in cell_arcs:
        found.setdefault((arc.input, arc.state), []).append((index, arc))
    return found


def final_levels(bench, arc):
    """{output: level} after the input's rise, then after its fall."""
    function = FUNCTIONS[bench.cell]
    found = []
    for value in (1, 0):
        pins = {**dict(arc.state), arc.input: value}
        found.append({output: evaluate(parse(text), pins) for output, text in function.outputs.items()})
    return found


def check_settled(bench, arc, tag, values, where):
    """Refuse a point whose outputs are not within SETTLE_SHARE of their rails when a window ends."""
    vdd = bench.corner.vdd
    for number, (levels, edge) in enumerate(zip(final_levels(bench, arc), ("rise", "fall")), 1):
        for output, value in levels.items():
            if abs(values[f"{tag}_v{number}{output.lower()}"] - level(value, vdd)) > (1 - SETTLE_SHARE) * vdd:
                raise SimulationError(f"{bench.cell} {bench.corner.name}: {arc_name(arc)} at {where}: "
                                      f"{output} has not settled inside the window after the input's {edge}")


def integral(name, vector, begin, finish):
    """Control lines that print the integral of a saved vector from begin to finish (ns) as name.

    ngspice's meas integ loses part of the interval that holds its from time. Our
    windows start on the ramp's first corner, where the supply current jumps, so it
    read XOR2's charge at ss, 0.02 ns and 5 fF 10% low at the point's step and 1.2%
    low at 1 ps. integ() sums trapezoids over the saved points and is read at both
    ends, which keeps the charge at any step.
    """
    return [f"let {name}_sum = integ({vector})",
            f"meas tran {name}_from find {name}_sum at={begin:.6g}n",
            f"meas tran {name}_to find {name}_sum at={finish:.6g}n",
            f"let {name} = {name}_to - {name}_from", f"print {name}"]


def transient(bench, group, tag, load, pair):
    """One stimulus at one point: for both edges, the delay and slew of each arc's output,
    the supply and input charge, and every output's level when the window ends."""
    vdd = bench.corner.vdd
    pin = group[0][1].input.lower()
    middle = DELAY_SHARE * vdd
    lines, names = held(bench, group[0][1].state, load), []
    for number, times, in_edge in zip((1, 2), pair, ("rise", "fall")):
        lines += edge(bench, pin, number, times)
        begin, finish = times.start, times.end
        after = f"td={begin:.6g}n"
        for _, arc in group:
            out, out_edge = arc.output.lower(), edge_names(arc)[number - 1]
            start, end = slew_levels(vdd, out_edge)
            lines += [
                f"meas tran {tag}_d{number}{out} trig v({pin}) val={middle:g} {after} {in_edge}=1 "
                f"targ v({out}) val={middle:g} {after} {out_edge}=1",
                f"meas tran {tag}_s{number}{out} trig v({out}) val={start:g} {after} {out_edge}=1 "
                f"targ v({out}) val={end:g} {after} {out_edge}=1",
            ]
            names += [f"{tag}_d{number}{out}", f"{tag}_s{number}{out}"]
        lines += integral(f"{tag}_q{number}", "vvdd#branch", begin, finish)
        lines += integral(f"{tag}_c{number}", f"v{pin}#branch", begin, finish)
        names += [f"{tag}_q{number}", f"{tag}_c{number}"]
        for output in bench.outputs:
            lines.append(f"meas tran {tag}_v{number}{output.lower()} find v({output.lower()}) at={finish:.6g}n")
            names.append(f"{tag}_v{number}{output.lower()}")
    return lines, names


def arcs_of(cell):
    return arcs(FUNCTIONS[cell])


def bench_of(cell, corner):
    return Bench(cell, corner, read_ports(ROOT / "cells" / f"{cell}.cdl", cell))


# settling probe

# Settling time and output slew add up over slew and load with hardly a cross
# term, but both bend with the input slew, so the least load is probed at three
# slews and the least slew at the largest load.
PROBE_SLEWS = (0, len(SLEWS_NS) - 2, len(SLEWS_NS) - 1)
PROBE_POINTS = tuple((i, 0) for i in PROBE_SLEWS) + ((0, len(LOADS_PF) - 1),)


@dataclass
class Estimate:
    """Settling time and output slew of each edge at the probed points of a stimulus's table, in ns."""
    settle: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)

    def at(self, kind, number, slew, load):
        """Piecewise linear in slew through the probed slews, plus the least slew's slope in load."""
        table = getattr(self, kind)
        axis = [SLEWS_NS[i] for i in PROBE_SLEWS]
        k = 0 if slew <= axis[1] else 1
        u = (slew - axis[k]) / (axis[k + 1] - axis[k])
        low, high = (table[(PROBE_SLEWS[k + n], 0, number)] for n in (0, 1))
        v = (load - LOADS_PF[0]) / (LOADS_PF[-1] - LOADS_PF[0])
        return low + u * (high - low) + v * (table[(0, len(LOADS_PF) - 1, number)] - table[(0, 0, number)])

    def windows(self, slew, load):
        return tuple(WINDOW_MARGIN * self.at("settle", number, slew, load) for number in (1, 2))

    def step(self, slew, load):
        """The point's step limit from its faster output edge, held to the stages inside the
        cell, which are about as fast as the stimulus's fastest probed output."""
        inside = INSIDE_FACTOR * min(self.slew.values())
        return step_ns(min(min(self.at("slew", number, slew, load) for number in (1, 2)), inside))


def probe(bench, cell_arcs, run_folder):
    """Estimates for each stimulus from transients at four points of its table:
    ({(input, side state): Estimate}, Usage). The slew is that of the faster output."""
    vdd = bench.corner.vdd
    function = FUNCTIONS[bench.cell]
    control, names, plan = [], [], []
    for key, group in stimuli(cell_arcs).items():
        pin = key[0].lower()
        moved = switching(function, group[0][1])
        for i, j in PROBE_POINTS:
            pair = timing(SLEWS_NS[i], (PROBE_WINDOW_NS,) * 2, PROBE_STEP_NS)
            control += held(bench, key[1], LOADS_PF[j])
            for number, times, in_edge in zip((1, 2), pair, ("rise", "fall")):
                control += edge(bench, pin, number, times)
                tag = f"p{len(plan)}"
                after = f"td={times.start:.6g}n"
                # every output that switches must settle, not only the arcs' own
                for output, rise_edge in moved.items():
                    moving = rise_edge if number == 1 else {"rise": "fall", "fall": "rise"}[rise_edge]
                    target = SETTLE_SHARE * vdd if moving == "rise" else (1 - SETTLE_SHARE) * vdd
                    control.append(f"meas tran {tag}_t{output.lower()} trig v({pin}) val={DELAY_SHARE * vdd:g} "
                                   f"{after} {in_edge}=1 targ v({output.lower()}) val={target:g} {after} {moving}=1")
                    names.append(f"{tag}_t{output.lower()}")
                outputs = [arc.output.lower() for _, arc in group]
                for (_, arc), out in zip(group, outputs):
                    out_edge = edge_names(arc)[number - 1]
                    start, end = slew_levels(vdd, out_edge)
                    control.append(f"meas tran {tag}_s{out} trig v({out}) val={start:g} {after} {out_edge}=1 "
                                   f"targ v({out}) val={end:g} {after} {out_edge}=1")
                    names.append(f"{tag}_s{out}")
                plan.append((key, i, j, number, tag, list(moved), outputs))
    values, usage = run_counted(bench.deck(control), run_folder, names)
    found = {}
    for key, i, j, number, tag, moved, outputs in plan:
        estimate = found.setdefault(key, Estimate())
        estimate.settle[(i, j, number)] = max(values[f"{tag}_t{output.lower()}"] for output in moved) * 1e9
        estimate.slew[(i, j, number)] = min(values[f"{tag}_s{out}"] for out in outputs) * 1e9
    return found, usage


# tables

def table_control(bench, cell_arcs, estimates, points=None, step=None, stretch=1.0):
    """Control lines, expected names and plan of every point of the given arcs, one transient
    pair per stimulus and point.

    A fixed step and stretched windows make the reference run that the step control is checked against.
    """
    control, expected, plan = [], [], []
    chosen = points or [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    for number, (key, group) in enumerate(stimuli(cell_arcs).items()):
        estimate = estimates[key]
        for i, j in chosen:
            slew, load = SLEWS_NS[i], LOADS_PF[j]
            windows = tuple(stretch * window for window in estimate.windows(slew, load))
            pair = timing(slew, windows, step or estimate.step(slew, load))
            tag = f"a{number}_{i}_{j}"
            lines, names = transient(bench, group, tag, load, pair)
            control += lines
            expected += names
            plan += [(index, i, j, tag, pair) for index, _ in group]
    return control, expected, plan


def arc_vectors(arc):
    """The input vectors of an arc with its input low, then high."""
    return [tuple(sorted({**dict(arc.state), arc.input: value}.items())) for value in (0, 1)]


def supply_control(bench, chosen):
    """Operating points at the given vectors; they come last, because a measure after one would read the wrong plot."""
    control, expected = [], []
    for index, vector in enumerate(chosen):
        for pin, value in vector:
            control.append(f"alter @v{pin.lower()}[pwl] = {constant(level(value, bench.corner.vdd))}")
        control += ["op", f"let supply{index} = i(vvdd)", f"print supply{index}"]
        expected.append(f"supply{index}")
    return control, expected


def measure_arcs(bench, cell_arcs, estimates, run_folder, leakage=False, points=None, step=None, stretch=1.0):
    """Tables of some arcs, and the leakage if asked: ({index: table entry}, [leakage], Usage).

    The energy of an edge is corrected by the DC supply current of the vectors before and after it.
    Samples of the transient current at the window ends would catch its numerical ringing and
    the slow tails of internal nodes instead.
    """
    control, expected, plan = table_control(bench, cell_arcs, estimates, points, step, stretch)
    chosen = [tuple(sorted(vector)) for vector in vectors_of(bench.cell)] if leakage else []
    for _, arc in cell_arcs:
        chosen += [vector for vector in arc_vectors(arc) if vector not in chosen]
    more, names = supply_control(bench, chosen)
    values, usage = run_counted(bench.deck(control + more), run_folder, expected + names)
    supply = {vector: values[name] for vector, name in zip(chosen, names)}

    by_index = dict(cell_arcs)
    for index, i, j, tag, _ in plan:
        check_settled(bench, by_index[index], tag, values, f"slew {SLEWS_NS[i]:g} ns, load {LOADS_PF[j]:g} pF")
        low, high = (supply[vector] for vector in arc_vectors(by_index[index]))
        values.update({f"{tag}_i0": low, f"{tag}_i1": high, f"{tag}_i2": low})
    function = FUNCTIONS[bench.cell]
    found = {}
    for index, arc in cell_arcs:
        mine = [item for item in plan if item[0] == index]
        found[index] = tables([arc], [(0, *item[1:]) for item in mine], values, bench.corner.vdd, function)[0]
    leaks = []
    if leakage:
        for vector in vectors_of(bench.cell):
            leaks.append({"vector": dict(vector),
                          "power_pw": -supply[tuple(sorted(vector))] * bench.corner.vdd * 1e12})
    return found, leaks, usage


def result_of(cell, corner, tables_found, leaks):
    return {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "slews": list(SLEWS_NS), "loads": list(LOADS_PF), "arcs": tables_found, "leakage": leaks}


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
    for index, i, j, tag, times in plan:
        arc, entry = cell_arcs[index], found[index]
        load = LOADS_PF[j]
        # DC supply current before the rise, after it and after the fall
        leak = [values[f"{tag}_i{n}"] for n in range(3)]
        moved = switching(function, arc)
        for number, (out_edge, edge_times) in enumerate(zip(edge_names(arc), times), 1):
            begin, finish = edge_times.start, edge_times.end
            # supplied charge less the leakage over the window, as energy
            leakage = -(leak[number - 1] + leak[number]) / 2 * (finish - begin) * 1e-9
            energy = (-values[f"{tag}_q{number}"] - leakage) * vdd * 1e12
            # Every loaded output that rises draws its CV2 from the supply, and where
            # two outputs switch together each arc's table carries half of what is left.
            # A rising output that ends short of the supply owes the supply the rest of
            # its load's charge, which is added, not simulated.
            rising = [output for output, edge in moved.items() if (edge == "rise") == (number == 1)]
            owed = sum(load * (vdd - values[f"{tag}_v{number}{output.lower()}"]) for output in rising)
            energy = (energy + owed * vdd - len(rising) * load * vdd * vdd) / len(moved)
            out = arc.output.lower()
            delay = values[f"{tag}_d{number}{out}"] * 1e9
            slew = values[f"{tag}_s{number}{out}"] * 1e9
            prefix = "cell_rise" if out_edge == "rise" else "cell_fall"
            entry[prefix][i][j] = delay
            entry[f"{out_edge}_transition"][i][j] = slew
            entry[f"{out_edge}_energy"][i][j] = energy
            if (i, j) == CAPACITANCE_POINT:
                in_edge = "rise" if number == 1 else "fall"
                entry["capacitance"][in_edge] = abs(values[f"{tag}_c{number}"]) / vdd * 1e12
    return found
