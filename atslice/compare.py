"""Our full adder and delay element beside the kit cells that do the same job."""

import argparse
from pathlib import Path

from atslice.balance import (BOX_LOADS_PF, BOX_SLEWS_NS, arc_label, box_grid, interpolate, kit_library,
                             state_arcs, worst_arc)
from atslice.benches import run_bench
from atslice.characterise.spice import load_corners, netlist
from atslice.compose import FULL_ADDER, Composition, Instance, arc_delays, slowest, worst
from atslice.liberty import LibertyError, library_name, read
from atslice.tables import ROOT

CENTRE = (0.1, 0.02)
# the D pin of sg13g2_dfrbpq_1 in the kit's typical Liberty, TSDLY's load until TSDFF exists
FLIP_FLOP_INPUT_PF = 0.00142
DELAY_KIT_CELL = "sg13g2_dlygate4sd3_1"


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.compare")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--out", default="build/reports/kit.md")
    args = parser.parse_args(argv)

    corners = load_corners()
    grid = box_grid()
    adder, delay = {}, {}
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

    lines = ["# Beside the kit", "",
             f"Written by atslice.compare from the Liberty in {args.lib}/, the kit's own Liberty and a run of "
             "benches/tsdly_delay.sp on the extracted TSDLY.", "",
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
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
