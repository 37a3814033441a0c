"""Clock-to-output tables, setup, hold, pulse width, pin capacitance, energy and leakage of a flip-flop."""

import itertools
from dataclasses import dataclass
from functools import partial

from atslice.characterise.arcs import (DELAY_SHARE, LOADS_PF, SLEWS_NS, bench_of, integral, ramp_ns, slew_levels,
                                       tran_line)
from atslice.characterise.spice import SimulationError, run_counted


@dataclass(frozen=True)
class FlipFlop:
    clock: str
    data: tuple
    outputs: dict  # output: True where it follows the stored bit, False where it is its inverse


FLIP_FLOPS = {"atslice_tsdff_1": FlipFlop("CK", ("DP", "DN"), {"Q": True, "QN": False})}

# Constraint tables: data slew (index_1) by clock slew (index_2), and the pulse width by clock slew.
CONSTRAINT_SLEWS_NS = (0.02, 0.1, 0.6)

# Timeline of every transient, in ns. The operating point has CK low and both data
# pins at the old bit, so the master holds it; the slave has no defined state, so a
# first clock pulse loads it before the master is opened again.
FAST_SLEW_NS = 0.02
PRESET_NS = 0.05
OPEN_NS = 1.0
LOAD_NS = 1.1
SPLIT_NS = 1.8
EDGE_NS = 3.2
WINDOW_NS = 2.0
STOP_NS = EDGE_NS + WINDOW_NS
STEP_NS = 0.01

# Signoff's definition of a working constraint: the right bit, no glitch, and each
# output's clock-to-output delay at most this share above its delay with the data far
# from the edge.
PUSH_OUT = 0.01
GLITCH_SHARE = 0.1

# Searches: the first point of a table in a wide bracket, every later one from its
# neighbour's result. Each bracket is checked at both ends and widened a fixed number
# of times before it is bisected a fixed number of steps.
FIRST_BRACKET_NS = (-0.6, 1.2)
FIRST_STEPS = 11
NEXT_HALF_WIDTH_NS = 0.06
NEXT_STEPS = 7
WIDENINGS = 3
REFERENCE_NS = 1.2
PULSE_BRACKET_NS = (0.02, 1.2)


def serpentine(rows, columns):
    """Table points in an order where each one neighbours the one before."""
    order = []
    for i in range(rows):
        line = [(i, j) for j in range(columns)]
        order += line if i % 2 == 0 else line[::-1]
    return order


@dataclass(frozen=True)
class Event:
    """One edge of a source: its 50% time (ns, or a control expression in ns), ramp (ns) and new level."""
    time: object
    ramp: float
    level: int


def pwl_lines(source, start, events, vdd, tag):
    """Control lines that set a source to start and then walk it through its events in order."""
    lines, points = [], [("0", start * vdd)]
    for number, event in enumerate(events):
        before = points[-1][1]
        after = event.level * vdd
        name = f"{tag}_{source}{number}"
        if isinstance(event.time, str):
            lines.append(f"let {name}a = (({event.time}) - {event.ramp / 2:.6g}) * 1e-9")
            lines.append(f"let {name}b = (({event.time}) + {event.ramp / 2:.6g}) * 1e-9")
            points += [(f"$&{name}a", before), (f"$&{name}b", after)]
        else:
            points += [(f"{(event.time - event.ramp / 2) * 1e-9:.6g}", before),
                       (f"{(event.time + event.ramp / 2) * 1e-9:.6g}", after)]
    text = " ".join(f"{time} {value:.6g}" for time, value in points)
    lines.append(f"alter @v{source.lower()}[pwl] = [ {text} 1 {points[-1][1]:.6g} ]")
    return lines


def pulse_lines(source, start, centre, width, ramp, vdd, tag):
    """A clock pulse away from level start whose 50% crossings lie width / 2 either side of centre.

    A pulse narrower than its ramp is a triangle whose 50% width is still the width.
    """
    low, high = start * vdd, (1 - start) * vdd
    name = f"{tag}_{source}"
    half = ramp / 2
    lines = [
        f"let {name}w = {width}",
        f"let {name}a = ({centre} - {name}w / 2 - {half:.6g}) * 1e-9",
        f"let {name}f = ({name}w + {ramp:.6g} + abs({name}w - {ramp:.6g})) / 2",
        f"let {name}p = ({name}w + {ramp:.6g} - abs({name}w - {ramp:.6g})) / 2",
        f"let {name}b = {name}a + ({ramp:.6g} + {name}p) / 2 * 1e-9",
        f"let {name}c = {name}a + ({name}f - ({ramp:.6g} - {name}p) / 2 + 1e-4) * 1e-9",
        f"let {name}d = {name}a + ({name}w + {ramp:.6g}) * 1e-9",
        f"let {name}v = {low:.6g} + ({high - low:.6g}) * ({ramp:.6g} + {name}p) / {2 * ramp:.6g}",
    ]
    # the slave is loaded by a first pulse, and for a high pulse the master is opened again
    fast = ramp_ns(FAST_SLEW_NS) / 2
    head = f"0 0 {(PRESET_NS - fast) * 1e-9:.6g} 0 {(PRESET_NS + fast) * 1e-9:.6g} {vdd:.6g}"
    if not start:
        head += f" {(OPEN_NS - fast) * 1e-9:.6g} {vdd:.6g} {(OPEN_NS + fast) * 1e-9:.6g} 0"
    lines.append(f"alter @v{source.lower()}[pwl] = [ {head} $&{name}a {low:.6g} $&{name}b $&{name}v "
                 f"$&{name}c $&{name}v $&{name}d {low:.6g} 1 {low:.6g} ]")
    return lines


@dataclass
class Stimulus:
    """Source events of one transient and the bit that each output must end on."""
    sources: dict  # pin: (start level, [Event])
    old: int
    new: int
    edge: object  # 50% time of the clock edge the outputs answer, ns or an expression
    pulse: tuple = None  # (start level, centre expression, width expression, ramp)


def clock_events(ramp, edge=EDGE_NS):
    fast = ramp_ns(FAST_SLEW_NS)
    return [Event(PRESET_NS, fast, 1), Event(OPEN_NS, fast, 0), Event(edge, ramp, 1)]


def data_stimulus(flop, pin, edge_kind, bit, x, data_ramp, clock_ramp):
    """A setup or hold trial of pin's change to bit (the stored bit for setup, its inverse for hold).

    Setup: the other data pin takes bit early and the master keeps the old one while the two differ,
    so the master loads bit only when pin changes, x ns before the edge.
    Hold: both pins load bit, the other one leaves it, and pin leaves it x ns after the edge.
    """
    other = [name for name in flop.data if name != pin][0]
    fast = ramp_ns(FAST_SLEW_NS)
    if edge_kind == "setup":
        old, new = 1 - bit, bit
        sources = {other: (old, [Event(LOAD_NS, fast, new)]),
                   pin: (old, [Event(f"{EDGE_NS} - ({x})", data_ramp, new)])}
    else:
        new = 1 - bit
        old = bit
        sources = {other: (old, [Event(LOAD_NS, fast, new), Event(SPLIT_NS, fast, old)]),
                   pin: (old, [Event(LOAD_NS, fast, new), Event(f"{EDGE_NS} + ({x})", data_ramp, old)])}
    sources[flop.clock] = (0, clock_events(clock_ramp))
    return Stimulus(sources, old, new, EDGE_NS)


def pulse_stimulus(flop, level, x, clock_ramp):
    """A clock pulse of width x: high (level 1) with the master loaded before it, or low (level 0)
    between two high phases with the data changed while the master is shut."""
    fast = ramp_ns(FAST_SLEW_NS)
    old, new = 0, 1
    if level == 1:
        sources = {pin: (old, [Event(LOAD_NS, fast, new)]) for pin in flop.data}
        centre = f"{EDGE_NS} + ({x}) / 2"
        edge = EDGE_NS
    else:
        sources = {pin: (old, [Event(OPEN_NS, fast, new)]) for pin in flop.data}
        centre = f"{EDGE_NS} - ({x}) / 2"
        edge = EDGE_NS
    return Stimulus(sources, old, new, edge, (1 - level, centre, x, clock_ramp))


def stimulus_lines(bench, stimulus, tag):
    vdd = bench.corner.vdd
    lines = []
    for pin, (start, events) in stimulus.sources.items():
        lines += pwl_lines(pin, start, events, vdd, tag)
    if stimulus.pulse:
        start, centre, width, ramp = stimulus.pulse
        lines += pulse_lines(bench_clock(bench), start, centre, width, ramp, vdd, tag)
    return lines


def bench_clock(bench):
    return FLIP_FLOPS[bench.cell].clock


def expected_level(flop, output, bit):
    return bit if flop.outputs[output] else 1 - bit


def reference_lines(bench, stimulus, tag):
    """Measure each output's delay from the clock edge; these must succeed."""
    vdd = bench.corner.vdd
    flop = FLIP_FLOPS[bench.cell]
    clock = flop.clock.lower()
    lines = [f"let {tag}_e = ({stimulus.edge}) * 1e-9", f"let {tag}_t = {tag}_e - 0.1e-9"]
    for output in flop.outputs:
        after = expected_level(flop, output, stimulus.new)
        edge = "rise" if after else "fall"
        lines.append(f"meas tran {tag}_m{output.lower()} trig v({clock}) val={vdd * DELAY_SHARE:g} td=$&{tag}_t "
                     f"cross=1 targ v({output.lower()}) val={vdd * DELAY_SHARE:g} td=$&{tag}_t {edge}=1")
        lines.append(f"let {tag}_r{output.lower()} = {tag}_m{output.lower()}")
    return lines


def judge_lines(bench, stimulus, tag, reference):
    """Set {tag}_ok to 1 when every output ends on its bit, has no glitch, and is pushed out
    by less than PUSH_OUT against the reference delays."""
    vdd = bench.corner.vdd
    flop = FLIP_FLOPS[bench.cell]
    stop = STOP_NS * 1e-9
    lines = [f"let {tag}_e = ({stimulus.edge}) * 1e-9", f"let {tag}_ok = 1"]
    for output in flop.outputs:
        out = output.lower()
        before = expected_level(flop, output, stimulus.old)
        after = expected_level(flop, output, stimulus.new)
        lines.append(f"let {tag}_j = {tag}_e + {reference}_r{out} * {1 + PUSH_OUT:g}")
        lines.append(f"meas tran {tag}_a{out} find v({out}) at=$&{tag}_j")
        lines.append(f"meas tran {tag}_z{out} find v({out}) at={stop:.6g}")
        extreme, sense = ("min", "gt") if after else ("max", "lt")
        lines.append(f"meas tran {tag}_x{out} {extreme} v({out}) from=$&{tag}_j to={stop:.6g}")
        quiet, limit = ("max", GLITCH_SHARE * vdd) if not before else ("min", (1 - GLITCH_SHARE) * vdd)
        lines.append(f"meas tran {tag}_q{out} {quiet} v({out}) from={OPEN_NS * 1e-9:.6g} to=$&{tag}_e")
        calm = "lt" if not before else "gt"
        end = (1 - GLITCH_SHARE) * vdd if after else GLITCH_SHARE * vdd
        lines.append(f"let {tag}_ok = {tag}_ok * ({tag}_a{out} {sense} {vdd * DELAY_SHARE:g}) "
                     f"* ({tag}_x{out} {sense} {vdd * DELAY_SHARE:g}) * ({tag}_z{out} {sense} {end:g}) "
                     f"* ({tag}_q{out} {calm} {limit:g})")
    return lines


# every transient adds one to this vector of the constant plot
COUNT = "let runs = runs + 1"


def counted(bench, lines, folder, names):
    """Run a deck whose transients count themselves; the Usage carries that count."""
    values, usage = run_counted(bench.deck(["let runs = 0", *lines, "print runs"]), folder, [*names, "runs"])
    usage.transients = int(values["runs"])
    return values, usage


def trial(bench, make, x, tag, reference):
    """Control lines of one trial at x (a control expression in ns); leave {tag}_ok in the trial's plot,
    which the caller reads before it destroys the plot."""
    stimulus = make(x)
    return (stimulus_lines(bench, stimulus, tag) + [tran_line(STEP_NS, STOP_NS), COUNT]
            + judge_lines(bench, stimulus, tag, reference))


def search_lines(bench, make, tag, bracket, steps, reference_x):
    """Control lines that leave {tag}_hi, the least x at which the cell works, within the bracket's
    resolution, and {tag}_bad, 0 when both ends were bracketed. bracket is (low, high) in ns, or the
    name of a neighbour's result, taken NEXT_HALF_WIDTH_NS either side.

    Vectors that outlive a transient are made while no transient's plot is current, so they
    land in the constant plot, which destroy all keeps.
    """
    flop = FLIP_FLOPS[bench.cell]
    lines = [f"let {tag}_{name} = 0" for name in ("lo", "hi", "bad", "n", "k", "x")]
    lines += [f"let {tag}_r{output.lower()} = 0" for output in flop.outputs]
    stimulus = make(f"{reference_x:g}")
    lines += stimulus_lines(bench, stimulus, f"{tag}f") + [tran_line(STEP_NS, STOP_NS), COUNT]
    lines += reference_lines(bench, stimulus, tag) + ["destroy all"]
    if isinstance(bracket, str):
        lines += [f"let {tag}_lo = {bracket} - {NEXT_HALF_WIDTH_NS:g}",
                  f"let {tag}_hi = {bracket} + {NEXT_HALF_WIDTH_NS:g}"]
        span = 2 * NEXT_HALF_WIDTH_NS
        widenings = WIDENINGS
    else:
        lines += [f"let {tag}_lo = {bracket[0]:g}", f"let {tag}_hi = {bracket[1]:g}"]
        span = bracket[1] - bracket[0]
        widenings = 0
    lines.append(f"let {tag}_bad = 1")

    # the high end must work and the low end must not; each is moved out a span at a time
    for end, working in (("hi", True), ("lo", False)):
        move = f"+ {span:g}" if working else f"- {span:g}"
        test = f"{tag}t_ok gt 0.5" if working else f"{tag}t_ok lt 0.5"
        lines += [f"let {tag}_n = 0", f"while {tag}_n lt {widenings + 1}"]
        lines += ["  " + line for line in trial(bench, make, f"{tag}_{end}", f"{tag}t", tag)]
        lines += [f"  if {test}", f"    let {tag}_n = {widenings + 2}", "  else",
                  f"    let {tag}_{end} = {tag}_{end} {move}", f"    let {tag}_n = {tag}_n + 1", "  end",
                  "  destroy all", "end",
                  f"if {tag}_n lt {widenings + 1.5}", f"  let {tag}_bad = 2", "end"]

    # bisection
    lines += [f"let {tag}_k = 0", f"while {tag}_k lt {steps}", f"  let {tag}_x = ({tag}_lo + {tag}_hi) / 2"]
    lines += ["  " + line for line in trial(bench, make, f"{tag}_x", f"{tag}t", tag)]
    lines += [f"  if {tag}t_ok gt 0.5", f"    let {tag}_hi = {tag}_x", "  else", f"    let {tag}_lo = {tag}_x",
              "  end", "  destroy all", f"  let {tag}_k = {tag}_k + 1", "end",
              f"if {tag}_bad lt 1.5", f"  let {tag}_bad = 0", "end",
              f"print {tag}_hi", f"print {tag}_lo", f"print {tag}_bad"]
    return lines


# jobs

SETUP_HOLD = tuple((kind, pin, edge) for kind in ("setup", "hold") for pin in ("DP", "DN") for edge in ("rise", "fall"))


def constraint_make(flop, kind, pin, edge, data_slew, clock_slew):
    """The stimulus maker of one constraint. The constrained pin rises for a rise: before the edge to
    store 1 (setup), or after it, leaving a stored 0 (hold)."""
    bit = 1 if edge == "rise" else 0
    return lambda x: data_stimulus(flop, pin, kind, bit, x, ramp_ns(data_slew), ramp_ns(clock_slew))


def table_search(bench, makes, tag, first_bracket):
    """Control lines and result names of a table searched point by point in serpentine order."""
    lines, names, previous = [], [], None
    for number, (point, make) in enumerate(makes):
        name = f"{tag}_{number}"
        bracket = first_bracket if previous is None else f"{previous}_hi"
        steps = FIRST_STEPS if previous is None else NEXT_STEPS
        lines += search_lines(bench, make, name, bracket, steps, REFERENCE_NS)
        names += [f"{name}_hi", f"{name}_bad"]
        previous = name
    return lines, names


def loads_lines(bench, loads):
    return [f"alter cload_{output.lower()} = {load:g}p" for output, load in loads.items()]


def constraint_job(bench, kind, pin, edge, folder):
    """One setup or hold table: {(i, j): ns} over CONSTRAINT_SLEWS_NS (data by clock)."""
    flop = FLIP_FLOPS[bench.cell]
    points = serpentine(len(CONSTRAINT_SLEWS_NS), len(CONSTRAINT_SLEWS_NS))
    makes = [((i, j), constraint_make(flop, kind, pin, edge, CONSTRAINT_SLEWS_NS[i], CONSTRAINT_SLEWS_NS[j]))
             for i, j in points]
    lines = loads_lines(bench, {output: LOADS_PF[0] for output in flop.outputs})
    control, names = table_search(bench, makes, "c", FIRST_BRACKET_NS)
    values, usage = counted(bench, lines + control, folder, names)
    return found_table(bench, f"{kind} of {pin} {edge}", points, values, "c"), usage


def pulse_at(flop, level, clock_ramp, x):
    return pulse_stimulus(flop, level, x, clock_ramp)


def pulse_job(bench, level, folder):
    """The least clock pulse width, high (level 1) or low (level 0): {(j,): ns}."""
    flop = FLIP_FLOPS[bench.cell]
    points = [(j,) for j in range(len(CONSTRAINT_SLEWS_NS))]
    makes = [(point, partial(pulse_at, flop, level, ramp_ns(CONSTRAINT_SLEWS_NS[point[0]]))) for point in points]
    lines = loads_lines(bench, {output: LOADS_PF[0] for output in flop.outputs})
    control, names = table_search(bench, makes, "w", PULSE_BRACKET_NS)
    values, usage = counted(bench, lines + control, folder, names)
    return found_table(bench, f"{'high' if level else 'low'} pulse width", points, values, "w"), usage


def found_table(bench, what, points, values, tag):
    table = {}
    for number, point in enumerate(points):
        if values[f"{tag}_{number}_bad"] != 0:
            raise SimulationError(f"{bench.cell} {bench.corner.name}: {what} at point {point}: "
                                  f"no bracket in which the cell works at one end and fails at the other")
        table[point] = values[f"{tag}_{number}_hi"]
    return table


# clock to output

SIDE_STATES = ("agreed", "DP", "DN")  # both data pins at the new bit, or the named one back at the old bit
SCREEN_POINTS = ((0, 0), (len(SLEWS_NS) - 1, len(LOADS_PF) - 1))


def clock_stimulus(flop, new, side, clock_ramp):
    """The master loaded with new before the edge; with a side pin named, that pin goes back to the
    old bit before the edge and the master keeps new."""
    fast = ramp_ns(FAST_SLEW_NS)
    old = 1 - new
    sources = {}
    for pin in flop.data:
        events = [Event(LOAD_NS, fast, new)]
        if pin == side:
            events.append(Event(SPLIT_NS, fast, old))
        sources[pin] = (old, events)
    sources[flop.clock] = (0, clock_events(clock_ramp))
    return Stimulus(sources, old, new, EDGE_NS)


def clock_lines(bench, stimulus, tag, clock_ramp):
    """One clock-to-output transient: each output's delay and slew, the supply charge over the
    edge's window, and the supply current before the edge and at the end."""
    vdd = bench.corner.vdd
    flop = FLIP_FLOPS[bench.cell]
    lines = stimulus_lines(bench, stimulus, tag) + [tran_line(STEP_NS, STOP_NS), COUNT]
    names = []
    begin = EDGE_NS - clock_ramp / 2
    after = f"td={begin * 1e-9:.6g}"
    for output in flop.outputs:
        out = output.lower()
        edge = "rise" if expected_level(flop, output, stimulus.new) else "fall"
        start, end = slew_levels(vdd, edge)
        lines += [f"meas tran {tag}_d{out} trig v({flop.clock.lower()}) val={vdd * DELAY_SHARE:g} {after} rise=1 "
                  f"targ v({out}) val={vdd * DELAY_SHARE:g} {after} {edge}=1",
                  f"meas tran {tag}_s{out} trig v({out}) val={start:g} {after} {edge}=1 "
                  f"targ v({out}) val={end:g} {after} {edge}=1",
                  f"meas tran {tag}_v{out} find v({out}) at={STOP_NS * 1e-9:.6g}"]
        names += [f"{tag}_d{out}", f"{tag}_s{out}", f"{tag}_v{out}"]
    lines += integral(f"{tag}_q", "vvdd#branch", begin, STOP_NS)
    lines += [f"meas tran {tag}_i0 avg vvdd#branch from={(begin - 0.3) * 1e-9:.6g} to={(begin - 0.05) * 1e-9:.6g}",
              f"meas tran {tag}_i1 avg vvdd#branch from={(STOP_NS - 0.3) * 1e-9:.6g} to={STOP_NS * 1e-9:.6g}",
              "destroy all"]
    return lines, names + [f"{tag}_q", f"{tag}_i0", f"{tag}_i1"]


def edge_energy(values, tag, vdd, window, rising_loads):
    """Internal energy (pJ) of one edge: supplied charge less the DC current over the window
    and less the CV2 of each loaded output that rose."""
    dc = -(values[f"{tag}_i0"] + values[f"{tag}_i1"]) / 2 * window * 1e-9
    return ((-values[f"{tag}_q"] - dc) * vdd - sum(rising_loads) * 1e-12 * vdd * vdd) * 1e12


def clock_job(bench, new, runs, folder):
    """Clock-to-output transients: runs is [(side, i, j, output whose load is swept)]. Returns
    {(side, i, j, output): {output: (delay, slew) in ns, "energy": pJ}}."""
    flop = FLIP_FLOPS[bench.cell]
    vdd = bench.corner.vdd
    lines, names, plan = [], [], []
    for number, (side, i, j, swept) in enumerate(runs):
        ramp = ramp_ns(SLEWS_NS[i])
        loads = {output: LOADS_PF[j] if output == swept else 0 for output in flop.outputs}
        tag = f"k{number}"
        more, found = clock_lines(bench, clock_stimulus(flop, new, None if side == "agreed" else side, ramp), tag, ramp)
        lines += loads_lines(bench, loads) + more
        names += found
        plan.append((side, i, j, swept, tag, loads))
    values, usage = counted(bench, lines, folder, names)
    results = {}
    for side, i, j, swept, tag, loads in plan:
        entry = {}
        for output in flop.outputs:
            level = expected_level(flop, output, new)
            if abs(values[f"{tag}_v{output.lower()}"] - level * vdd) > GLITCH_SHARE * vdd:
                raise SimulationError(f"{bench.cell} {bench.corner.name}: CK->{output} with {side} inputs at "
                                      f"slew {SLEWS_NS[i]:g} ns, load {LOADS_PF[j]:g} pF: {output} did not settle")
            entry[output] = (values[f"{tag}_d{output.lower()}"] * 1e9, values[f"{tag}_s{output.lower()}"] * 1e9)
        rising = [loads[output] for output in flop.outputs if expected_level(flop, output, new)]
        entry["energy"] = edge_energy(values, tag, vdd, STOP_NS - (EDGE_NS - ramp_ns(SLEWS_NS[i]) / 2), rising)
        results[(side, i, j, swept)] = entry
    return results, usage


# pins and leakage

def pin_stimulus(flop, pin, new, slew, clock_level):
    """One edge of pin at the edge time, with the outputs still: a data pin moves while CK is high,
    and CK moves with both data pins at the stored 0."""
    fast = ramp_ns(FAST_SLEW_NS)
    ramp = ramp_ns(slew)
    if pin == flop.clock:
        events = [Event(PRESET_NS, fast, 1), Event(OPEN_NS, fast, 0)] if new else [Event(PRESET_NS, fast, 1)]
        events.append(Event(EDGE_NS, ramp, new))
        sources = {flop.clock: (0, events)}
        sources.update({name: (0, []) for name in flop.data})
    else:
        # the other data pin starts level with this one, so the operating point loads the master
        sources = {flop.clock: (0, [Event(PRESET_NS, fast, 1)] if clock_level else clock_events(fast)[:2])}
        sources.update({name: (1 - new, []) for name in flop.data})
        sources[pin] = (1 - new, [Event(EDGE_NS, ramp, new)])
    return Stimulus(sources, 0, 0, EDGE_NS)


def pin_lines(bench, stimulus, pin, tag, ramp):
    lines = stimulus_lines(bench, stimulus, tag) + [tran_line(STEP_NS, STOP_NS), COUNT]
    begin = EDGE_NS - ramp / 2
    lines += integral(f"{tag}_q", "vvdd#branch", begin, STOP_NS)
    lines += integral(f"{tag}_c", f"v{pin.lower()}#branch", begin, STOP_NS)
    lines += [f"meas tran {tag}_i0 avg vvdd#branch from={(begin - 0.3) * 1e-9:.6g} to={(begin - 0.05) * 1e-9:.6g}",
              f"meas tran {tag}_i1 avg vvdd#branch from={(STOP_NS - 0.3) * 1e-9:.6g} to={STOP_NS * 1e-9:.6g}",
              "destroy all"]
    return lines, [f"{tag}_q", f"{tag}_c", f"{tag}_i0", f"{tag}_i1"]


# Some states settle for several nanoseconds at ss (a ring node after the master flips), so the
# leakage transient is long, on a coarse step, and averaged over its last LEAKAGE_AVERAGE_NS.
LEAKAGE_STOP_NS = 20.0
LEAKAGE_STEP_NS = 0.05
LEAKAGE_AVERAGE_NS = 2.0


def leakage_lines(bench, state, tag):
    """The cell settled in a state {pin: bit, "Q": bit}: the slave loaded with Q, then CK and the
    data pins moved to the state; the supply current is averaged over the transient's end."""
    flop = FLIP_FLOPS[bench.cell]
    fast = ramp_ns(FAST_SLEW_NS)
    stored = state["Q"]
    clock = [Event(PRESET_NS, fast, 1)] + ([Event(OPEN_NS, fast, 0)] if not state[flop.clock] else [])
    sources = {flop.clock: (0, clock)}
    for pin in flop.data:
        sources[pin] = (stored, [Event(1.5, fast, state[pin])] if state[pin] != stored else [])
    lines = stimulus_lines(bench, Stimulus(sources, stored, stored, EDGE_NS), tag)
    lines += [tran_line(LEAKAGE_STEP_NS, LEAKAGE_STOP_NS), COUNT,
              f"meas tran {tag}_i avg vvdd#branch from={(LEAKAGE_STOP_NS - LEAKAGE_AVERAGE_NS) * 1e-9:.6g} "
              f"to={LEAKAGE_STOP_NS * 1e-9:.6g}",
              f"meas tran {tag}_o find v(q) at={LEAKAGE_STOP_NS * 1e-9:.6g}", "destroy all"]
    return lines, [f"{tag}_i", f"{tag}_o"]


def leakage_states(flop):
    pins = (flop.clock, *flop.data, "Q")
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def pins_job(bench, folder):
    """Energy of every input edge that moves no output, by slew; pin capacitance at the middle
    slew; leakage in every state of CK, the data pins and Q."""
    flop = FLIP_FLOPS[bench.cell]
    vdd = bench.corner.vdd
    lines, names, plan = loads_lines(bench, {output: LOADS_PF[0] for output in flop.outputs}), [], []
    for pin in (flop.clock, *flop.data):
        for i, slew in enumerate(SLEWS_NS):
            for new in (1, 0):
                tag = f"p{len(plan)}"
                more, found = pin_lines(bench, pin_stimulus(flop, pin, new, slew, 1), pin, tag, ramp_ns(slew))
                lines += more
                names += found
                plan.append((pin, i, new, tag))
    states = leakage_states(flop)
    for number, state in enumerate(states):
        more, found = leakage_lines(bench, state, f"l{number}")
        lines += more
        names += found
    values, usage = counted(bench, lines, folder, names)

    energy, capacitance = {}, {}
    for pin, i, new, tag in plan:
        window = STOP_NS - (EDGE_NS - ramp_ns(SLEWS_NS[i]) / 2)
        energy[(pin, i, "rise" if new else "fall")] = edge_energy(values, tag, vdd, window, [])
        if i == len(SLEWS_NS) // 2:
            capacitance[(pin, "rise" if new else "fall")] = abs(values[f"{tag}_c"]) / vdd * 1e12
    leakage = []
    for number, state in enumerate(states):
        if abs(values[f"l{number}_o"] - state["Q"] * vdd) > GLITCH_SHARE * vdd:
            raise SimulationError(f"{bench.cell} {bench.corner.name}: leakage state {state}: Q is not {state['Q']}")
        leakage.append({"vector": state, "power_pw": -values[f"l{number}_i"] * vdd * 1e12})
    return (energy, capacitance, leakage), usage


# one cell at one corner

def screen_runs():
    return [(side, i, j, "Q") for side in SIDE_STATES for i, j in SCREEN_POINTS]


def table_runs(flop, side):
    """Every table point of each output, with the other output unloaded."""
    return [(side, i, j, output) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF)) for output in flop.outputs]


def slowest_side(screen):
    """The side state whose outputs are slowest summed over the screened points."""
    def total(side):
        return sum(delay for (state, *_), entry in screen.items() if state == side
                   for output, value in entry.items() if output != "energy" for delay in value[:1])
    return max(SIDE_STATES, key=total)


def clock_tables(bench, new, folder):
    """Screen the side states, then run the full tables of the slowest one, and of the agreed one for
    energy. Returns (({output: delay and slew tables of this edge}, energy by output, side), Usage)."""
    flop = FLIP_FLOPS[bench.cell]
    screen, usage = clock_job(bench, new, screen_runs(), folder / "screen")
    side = slowest_side(screen)
    runs = table_runs(flop, side) + (table_runs(flop, "agreed") if side != "agreed" else [])
    found, more = clock_job(bench, new, runs, folder / "tables")
    usage.add(more)
    shape = (len(SLEWS_NS), len(LOADS_PF))
    tables, energy = {}, {}
    for output in flop.outputs:
        edge = "rise" if expected_level(flop, output, new) else "fall"
        delay = [[None] * shape[1] for _ in range(shape[0])]
        slew = [[None] * shape[1] for _ in range(shape[0])]
        spent = [[None] * shape[1] for _ in range(shape[0])]
        for i in range(shape[0]):
            for j in range(shape[1]):
                delay[i][j], slew[i][j] = found[(side, i, j, output)][output]
                # Q and QN switch on the same edge, so each output's table carries half the energy
                spent[i][j] = found[("agreed", i, j, output)]["energy"] / 2
        tables[output] = {f"cell_{edge}": delay, f"{edge}_transition": slew}
        energy[output] = {f"{edge}_energy": spent}
    return (tables, energy, side), usage


def jobs(name, corner, out):
    """(label, weight, callable) of every job of a flip-flop at one corner; each callable returns
    (part, Usage)."""
    bench = bench_of(name, corner)
    folder = out / "run" / f"{name}.{corner.name}"
    found = []
    for kind, pin, edge in SETUP_HOLD:
        label = f"{kind}_{pin}_{edge}"
        found.append((label, 9, partial(constraint_job, bench, kind, pin, edge, folder / label)))
    for level, label in ((1, "pulse_high"), (0, "pulse_low")):
        found.append((label, 3, partial(pulse_job, bench, level, folder / label)))
    for new, label in ((1, "clock_rise"), (0, "clock_fall")):
        found.append((label, 6, partial(clock_tables, bench, new, folder / label)))
    found.append(("pins", 4, partial(pins_job, bench, folder / "pins")))
    return found


def result_of(name, corner, parts):
    """The characterisation result of a flip-flop from its jobs' parts, {label: part}."""
    flop = FLIP_FLOPS[name]
    clock_arcs = {output: {"output": output, "related": flop.clock} for output in flop.outputs}
    sides = {}
    for new, label in ((1, "clock_rise"), (0, "clock_fall")):
        tables, energy, side = parts[label]
        sides["rise" if new else "fall"] = side
        for output in flop.outputs:
            clock_arcs[output].update(tables[output])
            clock_arcs[output].update(energy[output])
    for output in flop.outputs:
        clock_arcs[output]["side_states"] = sides
    constraints = []
    for kind, pin, edge in SETUP_HOLD:
        table = parts[f"{kind}_{pin}_{edge}"]
        entry = next((item for item in constraints if item["kind"] == kind and item["pin"] == pin), None)
        if entry is None:
            entry = {"kind": kind, "pin": pin, "related": flop.clock}
            constraints.append(entry)
        size = len(CONSTRAINT_SLEWS_NS)
        entry[edge] = [[table[(i, j)] for j in range(size)] for i in range(size)]
    pulse = {label: [parts[f"pulse_{label}"][(j,)] for j in range(len(CONSTRAINT_SLEWS_NS))]
             for label in ("high", "low")}
    energy, capacitance, leakage = parts["pins"]
    pins = {}
    for pin in (flop.clock, *flop.data):
        pins[pin] = {"capacitance": {edge: capacitance[(pin, edge)] for edge in ("rise", "fall")},
                     **{f"{edge}_energy": [energy[(pin, i, edge)] for i in range(len(SLEWS_NS))]
                        for edge in ("rise", "fall")}}
    return {"cell": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "slews": list(SLEWS_NS), "loads": list(LOADS_PF), "constraint_slews": list(CONSTRAINT_SLEWS_NS),
            "clock": flop.clock, "data": list(flop.data),
            "clock_arcs": list(clock_arcs.values()), "constraints": constraints, "pulse_width": pulse,
            "pins": pins, "leakage": leakage}
