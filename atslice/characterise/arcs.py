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

LEAD_NS = 0.05

# settling: an output within 1% of its rail has settled
SETTLE_SHARE = 0.99
PROBE_WINDOW_NS = 2.0
PROBE_STEP_NS = 0.03
# each edge's window, from the input's 50% crossing, against its estimated settling time
WINDOW_MARGIN = 1.1

# Step control. With the kit's OSDI models ngspice keeps its step at the
# limit through an edge unless a breakpoint asks for less, so the limit of a
# point follows its estimated output slew, and the input edges carry extra
# breakpoints that resolve the fast stages behind them. The reference run of
# the tests checks this against a 1 ps limit.
STEP_SHARE = 1 / 14
STEP_MIN_NS = 0.005
STEP_MAX_NS = 0.025
RAMP_PIECES = 2
BREAK_FIRST_NS = 0.01
BREAK_LAST_NS = 0.08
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


def edge_names(arc):
    """Output edge on the input's rise, then on its fall."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def arc_name(arc):
    return f"{arc.input}->{arc.output}" + (f" when {arc.when}" if arc.when else "")


@dataclass
class Timing:
    """A point's rise of the input from its DC operating point, then its fall, in ns.

    Each window runs from the edge's 50% crossing and never ends inside the ramp.
    Note that some nodes of our cells float after an edge and drift for nanoseconds,
    so the delay of the second edge depends on the first window by a few tenths of
    a percent per doubling.
    """
    ramp: float
    windows: tuple
    step: float

    @property
    def starts(self):
        first = LEAD_NS
        return first, max(first + self.ramp / 2 + self.windows[0], first + self.ramp)

    @property
    def ends(self):
        second = self.starts[1]
        return second, max(second + self.ramp / 2 + self.windows[1], second + self.ramp)

    @property
    def stop(self):
        return self.ends[1] + self.step


def timing(slew, windows, step):
    return Timing(ramp_ns(slew), tuple(windows), step)


def corners(start, ramp, low, high, until):
    """PWL corners of one edge: the ramp in RAMP_PIECES straight pieces, then the held level
    with corners at doubling offsets. Each corner is a breakpoint, after which ngspice takes
    a short step, so the edge and the stages it drives are resolved finely while the step
    limit stays long."""
    found = [(start + ramp * k / RAMP_PIECES, low + (high - low) * k / RAMP_PIECES)
             for k in range(RAMP_PIECES + 1)]
    offset = BREAK_FIRST_NS
    while start + ramp + offset < until - BREAK_FIRST_NS and offset <= BREAK_LAST_NS:
        found.append((start + ramp + offset, high))
        offset *= 2
    return found


def wave(times, low, high):
    """The input's PWL list: rise at the first start, fall at the second."""
    (rise, fall), (first_end, second_end) = times.starts, times.ends
    points = [(0, low)] + corners(rise, times.ramp, low, high, first_end) + corners(fall, times.ramp, high, low, second_end)
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)


def stimulus(bench, arc, load, times):
    """Control lines that hold the side inputs, raise the arc's input and drop it again."""
    vdd = bench.corner.vdd
    lines = [f"alter @v{arc.input.lower()}[pwl] = [ {wave(times, 0, vdd)} ]"]
    for side, value in arc.state:
        lines.append(f"alter @v{side.lower()}[pwl] = {constant(level(value, vdd))}")
    for output in bench.outputs:
        lines.append(f"alter cload_{output.lower()} = {load:g}p")
    lines.append(tran_line(times.step, times.stop))
    return lines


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


def transient(bench, arc, tag, load, times):
    """One arc point: delay, slew, supply charge and input charge of both edges, and the levels at each end."""
    vdd = bench.corner.vdd
    pin, out = arc.input.lower(), arc.output.lower()
    middle = DELAY_SHARE * vdd
    lines, names = stimulus(bench, arc, load, times), []
    for number, begin, finish, in_edge, out_edge in zip((1, 2), times.starts, times.ends, ("rise", "fall"),
                                                        edge_names(arc)):
        start, end = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if out_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        # count crossings from the edge on, past any glitch of the other edge
        after = f"td={begin:.6g}n"
        lines += [
            f"meas tran {tag}_d{number} trig v({pin}) val={middle:g} {after} {in_edge}=1 "
            f"targ v({out}) val={middle:g} {after} {out_edge}=1",
            f"meas tran {tag}_s{number} trig v({out}) val={start:g} {after} {out_edge}=1 "
            f"targ v({out}) val={end:g} {after} {out_edge}=1",
            f"meas tran {tag}_q{number} integ i(vvdd) from={begin:.6g}n to={finish:.6g}n",
            f"meas tran {tag}_c{number} integ i(v{pin}) from={begin:.6g}n to={finish:.6g}n",
        ]
        for output in bench.outputs:
            lines.append(f"meas tran {tag}_v{number}{output.lower()} find v({output.lower()}) at={finish:.6g}n")
            names.append(f"{tag}_v{number}{output.lower()}")
        names += [f"{tag}_{kind}{number}" for kind in "dsqc"]
    return lines, names


def arcs_of(cell):
    return arcs(FUNCTIONS[cell])


def bench_of(cell, corner):
    return Bench(cell, corner, read_ports(ROOT / "cells" / f"{cell}.cdl", cell))


# settling probe

# Settling time and output slew add up over slew and load with hardly a cross
# term, so three corners of the table give the fourth.
PROBE_POINTS = ((0, 0), (0, len(LOADS_PF) - 1), (len(SLEWS_NS) - 1, 0))


@dataclass
class Estimate:
    """Settling time and output slew of each edge at three corners of an arc's table, in ns."""
    settle: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)

    def at(self, kind, number, slew, load):
        """Linear in slew and in load from the probed corners."""
        table = getattr(self, kind)
        (i0, j0), (_, j1), (i1, _) = PROBE_POINTS
        u = (slew - SLEWS_NS[i0]) / (SLEWS_NS[i1] - SLEWS_NS[i0])
        v = (load - LOADS_PF[j0]) / (LOADS_PF[j1] - LOADS_PF[j0])
        base = table[(i0, j0, number)]
        return base + u * (table[(i1, j0, number)] - base) + v * (table[(i0, j1, number)] - base)

    def windows(self, slew, load):
        return tuple(WINDOW_MARGIN * self.at("settle", number, slew, load) for number in (1, 2))

    def step(self, slew, load):
        """The point's step limit from its faster output edge, held to the stages inside the
        cell, which are about as fast as the arc's fastest probed output."""
        inside = INSIDE_FACTOR * min(self.slew.values())
        return step_ns(min(min(self.at("slew", number, slew, load) for number in (1, 2)), inside))


def probe(bench, cell_arcs, run_folder):
    """Estimates for each arc from transients at the corners of its table: ({index: Estimate}, Usage)."""
    vdd = bench.corner.vdd
    function = FUNCTIONS[bench.cell]
    control, names, plan = [], [], []
    for index, arc in cell_arcs:
        pin, out = arc.input.lower(), arc.output.lower()
        moved = switching(function, arc)
        for i, j in PROBE_POINTS:
            times = timing(SLEWS_NS[i], (PROBE_WINDOW_NS,) * 2, PROBE_STEP_NS)
            control += stimulus(bench, arc, LOADS_PF[j], times)
            for number, begin, in_edge, out_edge in zip((1, 2), times.starts, ("rise", "fall"), edge_names(arc)):
                tag = f"p{index}_{i}_{j}_{number}"
                after = f"td={begin:.6g}n"
                # every output that switches must settle, not only the arc's own
                for output, rise_edge in moved.items():
                    moving = rise_edge if number == 1 else {"rise": "fall", "fall": "rise"}[rise_edge]
                    target = SETTLE_SHARE * vdd if moving == "rise" else (1 - SETTLE_SHARE) * vdd
                    control.append(f"meas tran {tag}_t{output.lower()} trig v({pin}) val={DELAY_SHARE * vdd:g} "
                                   f"{after} {in_edge}=1 targ v({output.lower()}) val={target:g} {after} {moving}=1")
                    names.append(f"{tag}_t{output.lower()}")
                start, end = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if out_edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
                control.append(f"meas tran {tag}_s trig v({out}) val={start:g} {after} {out_edge}=1 "
                               f"targ v({out}) val={end:g} {after} {out_edge}=1")
                names.append(f"{tag}_s")
                plan.append((index, i, j, number, tag, list(moved)))
    values, usage = run_counted(bench.deck(control), run_folder, names)
    found = {}
    for index, i, j, number, tag, moved in plan:
        estimate = found.setdefault(index, Estimate())
        estimate.settle[(i, j, number)] = max(values[f"{tag}_t{output.lower()}"] for output in moved) * 1e9
        estimate.slew[(i, j, number)] = values[f"{tag}_s"] * 1e9
    return found, usage


# tables

def table_control(bench, cell_arcs, estimates, points=None, step=None, stretch=1.0):
    """Control lines, expected names and plan of every point of the given arcs.

    A fixed step and stretched windows make the reference run that the step control is checked against.
    """
    control, expected, plan = [], [], []
    chosen = points or [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    for index, arc in cell_arcs:
        for i, j in chosen:
            slew, load = SLEWS_NS[i], LOADS_PF[j]
            estimate = estimates[index]
            windows = tuple(stretch * window for window in estimate.windows(slew, load))
            # Pin capacitance integrates the input current over the ramp, which the
            # output's slew says nothing about, so its point takes the shortest limit.
            limit = estimate.step(slew, load) if (i, j) != CAPACITANCE_POINT else STEP_MIN_NS
            times = timing(slew, windows, step or limit)
            tag = f"a{index}_{i}_{j}"
            lines, names = transient(bench, arc, tag, load, times)
            control += lines
            expected += names
            plan.append((index, i, j, tag, times))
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
        for number, out_edge in enumerate(edge_names(arc), 1):
            begin, finish = times.starts[number - 1], times.ends[number - 1]
            # supplied charge less the leakage over the window, as energy
            leakage = -(leak[number - 1] + leak[number]) / 2 * (finish - begin) * 1e-9
            energy = (-values[f"{tag}_q{number}"] - leakage) * vdd * 1e12
            # Every loaded output that rises draws its CV2 from the supply, and where
            # two outputs switch together each arc's table carries half of what is left.
            # A rising output that starts above ground (the first window ended before
            # its fall was done) or ends short of the supply owes the supply the rest
            # of its load's charge, which is added, not simulated.
            rising = [output for output, edge in moved.items() if (edge == "rise") == (number == 1)]
            owed = sum(load * (vdd - values[f"{tag}_v{number}{output.lower()}"]
                               + (values[f"{tag}_v1{output.lower()}"] if number == 2 else 0.0))
                       for output in rising)
            energy = (energy + owed * vdd - len(rising) * load * vdd * vdd) / len(moved)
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
