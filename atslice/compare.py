"""Our full adder, delay element and flip-flop beside the kit cells that do the same job."""

import argparse
import subprocess
from pathlib import Path

from atslice.balance import (BOX_LOADS_PF, BOX_SLEWS_NS, arc_label, box_grid, interpolate, kit_library,
                             state_arcs, worst_arc)
from atslice.benches import run_bench
from atslice.characterise.spice import load_corners, netlist
from atslice.compose import FULL_ADDER, Composition, Instance, arc_delays, slowest, worst
from atslice.liberty import LibertyError, axes, lef_area, library_name, read, values_of
from atslice.tables import ROOT

CENTRE = (0.1, 0.02)
# the D pin of sg13g2_dfrbpq_1 in the kit's typical Liberty, the kit chain's load
FLIP_FLOP_INPUT_PF = 0.00142
# data and clock slews of the setup and hold compared
CONSTRAINT_POINT = (0.1, 0.1)
DELAY_KIT_CELL = "sg13g2_dlygate4sd3_1"
FLIP_FLOP = "atslice_tsdff_1"
FLIP_FLOP_KIT_CELL = "sg13g2_dfrbpq_1"
CONFIG = ROOT / "signoff" / "atslice.toml"

# The kit flop in our flip-flop's ports: D on DP, reset held off. It has no QN, so the
# bench's load on QN hangs on a resistor to ground.
KIT_WRAPPER = f"""* {FLIP_FLOP_KIT_CELL} in the ports of {FLIP_FLOP}
.subckt {FLIP_FLOP} DP DN CK Q QN VDD VSS VSUB
x1 Q CK DP VDD VDD VSS {FLIP_FLOP_KIT_CELL}
rqn QN VSS 1e9
.ends
"""


def cell_area(library, cell):
    groups = [group for group in library.find("cell") if group.args == [cell]]
    if len(groups) != 1 or "area" not in groups[0].attributes:
        raise LibertyError(f"{library.args[0]}: no area for {cell}")
    return float(groups[0].attributes["area"])


def ours(library, cell, grid):
    """(slowest delay at the centre, worst imbalance and its arc) from our Liberty."""
    centre = max(max(interpolate(arc, arc.rise, *CENTRE), interpolate(arc, arc.fall, *CENTRE))
                 for arc in state_arcs(library, cell))
    arc, _, _, share = worst_arc(library, cell, grid)
    return centre, (share, arc_label(arc))


def chain(count):
    instances = {}
    for index in range(count):
        source = "A" if index == 0 else f"N{index - 1}"
        target = "X" if index == count - 1 else f"N{index}"
        instances[f"delay{index}"] = Instance(DELAY_KIT_CELL, "A", target, {"A": source})
    return Composition(("A",), ("X",), instances)


def kit_chain(library, target_ns):
    """The shortest chain of the kit's delay cell that reaches target_ns, and its delay."""
    for count in range(1, 9):
        delay = max(arc_delays(library, chain(count), "A", "X", {}, CENTRE[0], FLIP_FLOP_INPUT_PF))
        if delay >= target_ns:
            return count, delay
    raise LibertyError(f"no chain of up to 8 {DELAY_KIT_CELL} reaches {target_ns} ns")


def kit_flip_flop(folder):
    """The kit flop's netlist as signoff extracts it, and a wrapper in our flip-flop's ports."""
    done = subprocess.run(["signoff", "extract", str(CONFIG), FLIP_FLOP_KIT_CELL], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise LibertyError(f"signoff extract {FLIP_FLOP_KIT_CELL} failed: {done.stdout}{done.stderr}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "kit_wrapper.spice"
    wrapper.write_text(KIT_WRAPPER)
    return [netlist(FLIP_FLOP_KIT_CELL), wrapper]


def ck_to_q(corner, netlists, folder):
    """CK to Q rise and fall (ps) into the function bench's load."""
    bench = run_bench(ROOT / "benches" / "tsdff_function.sp", corner, netlists, folder, ["function_ok", "ck_q_ps"])
    if bench["function_ok"] != [1.0] or len(bench["ck_q_ps"]) != 2:
        raise LibertyError(f"the function bench failed at {corner.name} on {[str(path) for path in netlists]}")
    return tuple(bench["ck_q_ps"])


def table_at(library, cell, pin, timing_type, kind, first, second):
    """A Liberty table of a pin's timing group, bilinear at (index_1, index_2)."""
    groups = [group for group in library.find("cell") if group.args == [cell]]
    pins = [group for group in (groups[0].find("pin") if groups else []) if group.args == [pin]]
    timings = [group for group in (pins[0].find("timing") if pins else [])
               if group.attributes.get("timing_type") == timing_type]
    tables = [group for group in (timings[0].groups if timings else []) if group.kind == kind]
    if not tables:
        raise LibertyError(f"{library.args[0]}: {cell} has no {kind} of {timing_type} on {pin}")
    rows, columns = axes(library, tables[0])
    values = values_of(tables[0])

    def bracket(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise LibertyError(f"{cell}: {value} is outside the index {axis[0]} to {axis[-1]} of {kind} on {pin}")
        k = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    i, u = bracket(rows, first)
    j, v = bracket(columns, second)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def flop_figures(library, cell, data):
    """CK to Q rise and fall (ns) at CENTRE, and setup and hold (ns) at CONSTRAINT_POINT, each the
    greatest over the data pins and both data edges."""
    delays = tuple(table_at(library, cell, "Q", "rising_edge", kind, *CENTRE) for kind in ("cell_rise", "cell_fall"))
    limits = tuple(max(table_at(library, cell, pin, kind, edge, *CONSTRAINT_POINT) for pin in data
                       for edge in ("rise_constraint", "fall_constraint"))
                   for kind in ("setup_rising", "hold_rising"))
    return delays, limits


def flop_tables(library, kit):
    """Our flip-flop's figures from our Liberty, then the kit flop's from the kit's."""
    return flop_figures(library, FLIP_FLOP, ("DP", "DN")), flop_figures(kit, FLIP_FLOP_KIT_CELL, ("D",))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.compare")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--out", default="build/reports/kit.md")
    args = parser.parse_args(argv)

    corners = load_corners()
    grid = box_grid()
    adder, delay, flop = {}, {}, {}
    kit_netlists = kit_flip_flop(ROOT / "build" / "compare")
    for name, corner in corners.items():
        library = read(Path(args.lib) / f"{library_name(corner)}.lib")
        kit = kit_library(name)
        adder[name] = (ours(library, "atslice_fa_1", grid), slowest(kit, FULL_ADDER, *CENTRE),
                       worst(kit, FULL_ADDER, *grid))
        bench = run_bench(ROOT / "benches" / "tsdly_delay.sp", corner, [netlist("atslice_tsdly_1")],
                          ROOT / "build" / "compare" / name, ["td_ns"])
        td = max(bench["td_ns"])
        delay[name] = (td, kit_chain(kit, td), cell_area(library, "atslice_tsdly_1"), cell_area(kit, DELAY_KIT_CELL))
        area = (cell_area(library, "atslice_fa_1"),
                sum(cell_area(kit, instance.cell) for instance in FULL_ADDER.instances.values()))
        flop[name] = (ck_to_q(corner, [netlist(FLIP_FLOP)], ROOT / "build" / "compare" / f"ours_{name}"),
                      ck_to_q(corner, kit_netlists, ROOT / "build" / "compare" / f"kit_{name}"))
        flop[name] += tuple(flop_tables(library, kit))
        flop_area = (lef_area(FLIP_FLOP, ROOT / "lef") + cell_area(library, "atslice_tsdly_1"),
                     cell_area(kit, FLIP_FLOP_KIT_CELL))

    lines = ["# Beside the kit", "",
             f"Written by atslice.compare from the Liberty in {args.lib}/, the kit's own Liberty, and runs of "
             "benches/tsdly_delay.sp on the extracted TSDLY and of benches/tsdff_function.sp on the extracted "
             f"TSDFF and {FLIP_FLOP_KIT_CELL}.", "",
             "## Full adder", "",
             f"Delays are the slowest arc at slew {CENTRE[0]} ns and load {CENTRE[1] * 1000:g} fF. Imbalance is "
             f"the worst over slews {BOX_SLEWS_NS[0]} to {BOX_SLEWS_NS[1]} ns and loads {BOX_LOADS_PF[0] * 1000:g} "
             f"to {BOX_LOADS_PF[1] * 1000:g} fF. The kit composition is two sg13g2_xor2_1 for S and "
             "sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 for CO, timed stage by stage from the kit's tables.",
             "", "| design | area (um2) | corner | slowest delay (ns) | worst imbalance | worst arc |",
             "| --- | --- | --- | --- | --- | --- |"]
    for name, ((centre, (share, label)), kit_slowest, kit_worst) in adder.items():
        lines.append(f"| atslice_fa_1 | {area[0]:.2f} | {name} | {centre:.3f} | {share:.1f}% | {label} |")
        lines.append(f"| kit composition | {area[1]:.2f} | {name} | {kit_slowest[0]:.3f} | {kit_worst[0]:.1f}% "
                     f"| {kit_worst[1]} |")
    lines += ["", "## Delay element", "",
              f"TD is the slower edge from A to X at slew {CENTRE[0]} ns into {FLIP_FLOP_INPUT_PF * 1000:g} fF, the "
              "D pin of the kit's sg13g2_dfrbpq_1. The kit chain is the fewest sg13g2_dlygate4sd3_1 in series "
              "that reach our TD.", "",
              "| corner | atslice_tsdly_1 TD (ns) | its area (um2) | kit chain | chain delay (ns) | chain area (um2) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for name, (td, (count, chain_ns), our_area, kit_area) in delay.items():
        lines.append(f"| {name} | {td:.3f} | {our_area:.2f} | {count} | {chain_ns:.3f} | {count * kit_area:.2f} |")
    lines += ["", "## Flip-flop", "",
              f"CK to Q is measured by benches/tsdff_function.sp, CK edge 50 ps (20 to 80%), Q and QN each into "
              f"5 fF, on the netlists that signoff extract writes. {FLIP_FLOP_KIT_CELL} takes DP on its D, its reset "
              "held off, and has no QN. Our area is TSDFF's LEF size plus TSDLY's, the pair that stores one bit "
              "with temporal separation.", "",
              f"| corner | TSDFF CK to Q rise / fall (ps) | {FLIP_FLOP_KIT_CELL} rise / fall (ps) |",
              "| --- | --- | --- |"]
    for name, (mine, theirs, _, _) in flop.items():
        lines.append(f"| {name} | {mine[0]:.0f} / {mine[1]:.0f} | {theirs[0]:.0f} / {theirs[1]:.0f} |")
    lines += ["", f"From the Liberty: CK to Q at CK slew {CENTRE[0]} ns into {CENTRE[1] * 1000:g} fF, and setup and "
              f"hold at data and clock slews of {CONSTRAINT_POINT[0]} ns, each the worse data edge (and for TSDFF the "
              f"worse of DP and DN). Ours is the slowest side state, a data pin split from the other at the edge; "
              f"the kit's figures are its own Liberty's, interpolated.", "",
              "| corner | design | CK to Q rise / fall (ps) | setup (ps) | hold (ps) |", "| --- | --- | --- | --- | --- |"]
    for name, (_, _, mine, theirs) in flop.items():
        for cell, (delays, limits) in ((FLIP_FLOP, mine), (FLIP_FLOP_KIT_CELL, theirs)):
            lines.append(f"| {name} | {cell} | {delays[0] * 1000:.0f} / {delays[1] * 1000:.0f} | "
                         f"{limits[0] * 1000:.0f} | {limits[1] * 1000:.0f} |")
    lines += ["", "| design | area (um2) |", "| --- | --- |",
              f"| {FLIP_FLOP} with atslice_tsdly_1 | {flop_area[0]:.2f} |",
              f"| {FLIP_FLOP_KIT_CELL} | {flop_area[1]:.2f} |"]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
