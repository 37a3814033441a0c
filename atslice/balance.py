"""Rise and fall balance of our cells, on the Liberty and on direct ngspice runs."""

import argparse
import os
import re
from dataclasses import dataclass
from pathlib import Path

from atslice.cdl import read_ports
from atslice.characterise.arcs import INSIDE_FACTOR, LOADS_PF, SLEWS_NS, output_edges, step_ns, timing, wave
from atslice.characterise.pool import cut, devices, run_all, workers
from atslice.characterise.spice import header, load_corners, netlist, run
from atslice.liberty import LibertyError, axes, library_name, read, values_of
from atslice.logic import FUNCTIONS
from atslice.tables import ROOT

# the specification's box and limit
BOX_SLEWS_NS = (0.02, 0.2)
BOX_LOADS_PF = (0.005, 0.04)
LIMIT_PCT = 10.0

# a Liberty delay against a direct run of the same point
AGREEMENT_PCT = 1.0

# Gate-array cells are unbalanced by design and the tap has no logic.
EXEMPT = re.compile(r"_ga_\d+$|^atslice_tap_")

# A direct run's window reaches past the Liberty's delay by this many output
# slews, and then by DIRECT_MARGIN, and its outputs must have settled by then.
DIRECT_TAIL = 2.8
DIRECT_MARGIN = 1.3
SETTLED_SHARE = 0.01
TOLERANCE = 1e-9


class BalanceError(ValueError):
    """A figure the balance check can't judge."""


def imbalance_pct(rise, fall):
    if rise <= 0 or fall <= 0:
        raise BalanceError(f"delays must be positive, got rise {rise} and fall {fall}")
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def balanced(rise, fall, limit=LIMIT_PCT):
    return imbalance_pct(rise, fall) <= limit


def agrees(table, direct, limit=AGREEMENT_PCT):
    if direct <= 0:
        raise BalanceError(f"direct delay {direct} is not positive")
    return abs(table - direct) / direct * 100 <= limit


def in_box(slew, load):
    return (BOX_SLEWS_NS[0] - TOLERANCE <= slew <= BOX_SLEWS_NS[1] + TOLERANCE
            and BOX_LOADS_PF[0] - TOLERANCE <= load <= BOX_LOADS_PF[1] + TOLERANCE)


@dataclass
class StateArc:
    cell: str
    related: str
    output: str
    when: str
    sense: str
    slews: list
    loads: list
    rise: list
    fall: list
    rise_slew: list = None
    fall_slew: list = None

    @property
    def name(self):
        return f"{self.cell} {self.related}->{self.output}" + (f" when {self.when}" if self.when else "")


def state_arcs(library, cell):
    """The timing groups of a cell that hold one side state each.

    Where an input has groups with `when`, its default group mixes side
    states and is left out. Where it has one group only, that is its state.
    """
    groups = [group for group in library.find("cell") if group.args == [cell]]
    if len(groups) != 1:
        raise LibertyError(f"{library.args[0]}: no cell {cell}")
    found = []
    for pin in groups[0].find("pin"):
        by_input = {}
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise LibertyError(f"{cell}: a timing group of {pin.args[0]} has no related_pin")
            by_input.setdefault(related, []).append(timing)
        for related, timings in by_input.items():
            states = [timing for timing in timings if "when" in timing.attributes]
            if not states:
                if len(timings) != 1:
                    raise LibertyError(f"{cell}: {len(timings)} groups from {related} without when")
                states = timings
            for timing in states:
                tables = {group.kind: group for group in timing.groups}
                for kind in ("cell_rise", "cell_fall"):
                    if kind not in tables:
                        raise LibertyError(f"{cell}: {related}->{pin.args[0]} has no {kind}")
                rise, fall = values_of(tables["cell_rise"]), values_of(tables["cell_fall"])
                slews, loads = axes(library, tables["cell_rise"])
                if axes(library, tables["cell_fall"]) != (slews, loads):
                    raise LibertyError(f"{cell}: {related}->{pin.args[0]} rise and fall tables have other axes")
                for values in (rise, fall):
                    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
                        raise LibertyError(f"{cell}: {related}->{pin.args[0]} table is not "
                                           f"{len(slews)} by {len(loads)}")
                slew_tables = [values_of(tables[kind]) if kind in tables else None
                               for kind in ("rise_transition", "fall_transition")]
                found.append(StateArc(cell, related, pin.args[0], timing.attributes.get("when", ""),
                                      timing.attributes.get("timing_sense", ""), slews, loads, rise, fall,
                                      *slew_tables))
    return found


def worst_point(arc):
    """(slew index, load index, imbalance) of the worst point inside the box; the first wins a tie."""
    worst = None
    for i, slew in enumerate(arc.slews):
        for j, load in enumerate(arc.loads):
            if not in_box(slew, load):
                continue
            share = imbalance_pct(arc.rise[i][j], arc.fall[i][j])
            if worst is None or share > worst[2]:
                worst = (i, j, share)
    if worst is None:
        raise BalanceError(f"{arc.name}: no table point inside the box")
    return worst


def side_state(when):
    """{pin: level} from a conjunction such as 'A&!C'."""
    state = {}
    for literal in when.split("&") if when else []:
        match = re.fullmatch(r"\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*", literal)
        if not match:
            raise BalanceError(f"when {when!r} is not a conjunction of pins")
        state[match[2]] = 0 if match[1] else 1
    return state


def direct_timing(arc, i, j):
    """The rise and the fall of the related input at one table point, each its own transient
    from the DC operating point, with the characteriser's step control. Windows and the step
    limit come from the arc's own delay and transition tables, in place of the characteriser's
    probe."""
    if arc.rise_slew is None or arc.fall_slew is None:
        raise BalanceError(f"{arc.name}: no transition tables to size the direct run by")
    if arc.sense not in ("positive_unate", "negative_unate"):
        raise BalanceError(f"{arc.name}: sense {arc.sense!r} has no single output edge per input edge")
    order = output_edges(arc.sense)
    tables = {"rise": (arc.rise, arc.rise_slew), "fall": (arc.fall, arc.fall_slew)}
    windows = [DIRECT_MARGIN * (tables[edge][0][i][j] + DIRECT_TAIL * tables[edge][1][i][j]) for edge in order]
    fastest = min(min(min(line) for line in arc.rise_slew), min(min(line) for line in arc.fall_slew))
    step = step_ns(min(arc.rise_slew[i][j], arc.fall_slew[i][j], INSIDE_FACTOR * fastest))
    return timing(arc.slews[i], windows, step), order


def direct_control(arc, corner, i, j, tag, ports):
    """Control lines of one point: a rise and a fall of the related input, measured with meas."""
    state = side_state(arc.when)
    vdd, middle = corner.vdd, corner.vdd / 2
    times, order = direct_timing(arc, i, j)
    out, pin = arc.output.lower(), arc.related.lower()
    lines = []
    for other, direction in ports.items():
        if direction == "input" and other != arc.related:
            if other not in state:
                raise BalanceError(f"{arc.name}: input {other} has no level in when")
            lines.append(f"alter @vin_{other.lower()}[pwl] = [ 0 {vdd * state[other]:g} 1 {vdd * state[other]:g} ]")
        elif direction == "output":
            lines.append(f"alter cload_{other.lower()} = {arc.loads[j]:g}p")
    for in_edge, out_edge, edge_times in zip(("rise", "fall"), order, times):
        low, high = (0, vdd) if in_edge == "rise" else (vdd, 0)
        begin, finish = edge_times.start, edge_times.end
        lines += [f"alter @vin_{pin}[pwl] = [ {wave(edge_times, low, high)} ]",
                  f"tran {edge_times.step:.6g}n {edge_times.stop:.6g}n 0 {edge_times.step:.6g}n",
                  f"meas tran {tag}_{out_edge} trig v({pin}) val={middle:g} td={begin:.6g}n {in_edge}=1 "
                  f"targ v({out}) val={middle:g} td={begin:.6g}n {out_edge}=1",
                  f"meas tran {tag}_end{out_edge} find v({out}) at={finish:.6g}n"]
    names = [f"{tag}_{edge}" for edge in order] + [f"{tag}_end{edge}" for edge in order]
    return lines, names


def direct_deck(cell, corner, control):
    """A deck of plain transients of one cell, written apart from the characteriser's."""
    ports = read_ports(ROOT / "cells" / f"{cell}.cdl", cell)
    lines = [f"* direct balance runs: {cell} at {corner.name}", header(corner).rstrip(),
             f".include {netlist(cell)}", f"xdut {' '.join(pin.lower() for pin in ports)} {cell}",
             f"vsupply vdd 0 {corner.vdd:g}", "vground vss 0 0"]
    if "VSUB" in ports:
        lines.append("vbody vsub 0 0")
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin, kind in ports.items() if kind == "input"]
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 1f" for pin, kind in ports.items() if kind == "output"]
    saved = " ".join(pin.lower() for pin, kind in ports.items() if kind in ("input", "output"))
    return "\n".join(lines + [".control", "option noopiter", f"save {saved}", *control, ".endc", ".end", ""])


def direct_group(cell, corner, points, folder):
    """(rise, fall) in ns for each (key, arc, i, j) of one cell at one corner, in one ngspice run."""
    ports = read_ports(ROOT / "cells" / f"{cell}.cdl", cell)
    control, expected, plan = [], [], []
    for number, (key, arc, i, j) in enumerate(points):
        lines, names = direct_control(arc, corner, i, j, f"p{number}", ports)
        control += lines
        expected += names
        plan.append((key, arc, i, j, f"p{number}"))
    values = run(direct_deck(cell, corner, control), folder, expected)
    found = {}
    for key, arc, i, j, tag in plan:
        for edge, final in (("rise", 1), ("fall", 0)):
            if abs(values[f"{tag}_end{edge}"] - corner.vdd * final) > SETTLED_SHARE * corner.vdd:
                raise BalanceError(f"{arc.name} at {corner.name}, slew {arc.slews[i]} ns, load {arc.loads[j]} pF: "
                                   f"{arc.output} has not settled in the direct run's window after its {edge}")
        found[key] = (values[f"{tag}_rise"] * 1e9, values[f"{tag}_fall"] * 1e9)
    return found


def direct_runs(points, folder, count=None):
    """{key: (rise, fall)} for (key, arc, corner, i, j) points, on the worker pool and cut as the characteriser cuts."""
    groups = {}
    for key, arc, corner, i, j in points:
        groups.setdefault((arc.cell, corner.name), (corner, []))[1].append((key, arc, i, j))
    weights = {cell: devices(netlist(cell)) for cell, _ in groups}
    total = sum(weights[cell] * len(items) for (cell, _), (_, items) in groups.items())
    count = count or workers()
    tasks = []
    for (cell, name), (corner, items) in sorted(groups.items()):
        for number, chosen in enumerate(cut(items, lambda _: weights[cell], total, count)):
            run_folder = Path(folder) / f"{cell}.{name}.{number}"
            tasks.append((weights[cell] * len(chosen),
                          lambda cell=cell, corner=corner, chosen=chosen, run_folder=run_folder:
                          direct_group(cell, corner, chosen, run_folder)))
    found = {}
    for part in run_all(tasks, count):
        found.update(part)
    return found


def direct_delays(arc, corner, slew, load, folder):
    """(rise, fall) in ns from a direct run at one table point of the arc."""
    i, j = arc.slews.index(slew), arc.loads.index(load)
    return direct_runs([("point", arc, corner, i, j)], folder, 1)["point"]


def interpolate(arc, table, slew, load):
    """Bilinear value of a table of the arc inside its index range."""
    def bracket(axis, value, what):
        if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
            raise BalanceError(f"{arc.name}: {what} {value} is outside the table ({axis[0]} to {axis[-1]})")
        for k in range(len(axis) - 1):
            if value <= axis[k + 1] + TOLERANCE:
                return k, (value - axis[k]) / (axis[k + 1] - axis[k])
        return len(axis) - 2, 1.0

    i, u = bracket(arc.slews, slew, "slew")
    j, v = bracket(arc.loads, load, "load")
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def worst_on_grid(arc, slews, loads):
    """(slew, load, imbalance) of the worst grid point, tables interpolated; the first wins a tie."""
    worst = None
    for slew in slews:
        for load in loads:
            if not in_box(slew, load):
                continue
            share = imbalance_pct(interpolate(arc, arc.rise, slew, load), interpolate(arc, arc.fall, slew, load))
            if worst is None or share > worst[2]:
                worst = (slew, load, share)
    if worst is None:
        raise BalanceError(f"{arc.name}: no grid point inside the box")
    return worst


# the kit's libraries at our corners, and the kit cells set beside ours
KIT_LIBRARIES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_a21o_1", "sg13g2_inv_1")


def kit_library(corner_name):
    """The kit's own Liberty at one of our corners."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    return read(folder / KIT_LIBRARIES[corner_name])


def box_grid():
    """Our table's slews and loads that lie inside the box."""
    return ([slew for slew in SLEWS_NS if in_box(slew, BOX_LOADS_PF[0])],
            [load for load in LOADS_PF if in_box(BOX_SLEWS_NS[0], load)])


def worst_arc(library, cell, grid):
    """(arc, slew, load, imbalance) of a cell's worst state arc on the grid; the first wins a tie."""
    worst = None
    for arc in state_arcs(library, cell):
        slew, load, share = worst_on_grid(arc, *grid)
        if worst is None or share > worst[3]:
            worst = (arc, slew, load, share)
    return worst


def arc_label(arc):
    return f"{arc.related}->{arc.output}" + (f" when {arc.when}" if arc.when else "")


def report(ours, kit, cells, grid):
    """Markdown rows: each cell's worst arc per corner, ours at table points, the kit's interpolated."""
    lines = ["| cell | arc | corner | rise (ns) | fall (ns) | slew (ns) | load (pF) | imbalance |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell in cells:
        for corner in ours:
            library = kit[corner] if cell.startswith("sg13g2_") else ours[corner]
            arc, slew, load, share = worst_arc(library, cell, grid)
            rise, fall = interpolate(arc, arc.rise, slew, load), interpolate(arc, arc.fall, slew, load)
            lines.append(f"| {cell} | {arc_label(arc)} | {corner} | {rise:.4f} | {fall:.4f} | {slew:g} | {load:g} "
                         f"| {share:.1f}% |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.balance")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--out", default="build/reports/balance.md")
    args = parser.parse_args(argv)

    corners = load_corners()
    ours = {name: read(Path(args.lib) / f"{library_name(corner)}.lib") for name, corner in corners.items()}
    kit = {name: kit_library(name) for name in corners}
    cells = [cell for cell in sorted(FUNCTIONS) if FUNCTIONS[cell].outputs and not EXEMPT.search(cell)]
    grid = box_grid()
    text = ["# Rise and fall balance", "",
            f"Written by atslice.balance from the Liberty in {args.lib}/ and the kit's own Liberty.",
            f"Each row is the worst arc of a cell over slews {BOX_SLEWS_NS[0]} to {BOX_SLEWS_NS[1]} ns and "
            f"loads {BOX_LOADS_PF[0]} to {BOX_LOADS_PF[1]} pF, on our table points. Kit tables are "
            f"interpolated at the same points. The limit for our cells is {LIMIT_PCT:g}% of the mean.", "",
            *report(ours, kit, cells + list(KIT_CELLS), grid), ""]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
