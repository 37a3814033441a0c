"""Verilog models: the function from atslice.logic or a model in cells/, path delays from the tt Liberty."""

import argparse
from pathlib import Path

from atslice.characterise.sequential import FLIP_FLOPS
from atslice.characterise.spice import load_corners
from atslice.liberty import LibertyError, axes, library_name, read, values_of
from atslice.logic import FUNCTIONS, parse, verilog
from atslice.tables import ROOT

TYPICAL = "tt"

# Cells whose function is a hand-written model beside their CDL: the flip-flop's two states
SEQUENTIAL = {"atslice_tsdff_1": ROOT / "cells" / "atslice_tsdff_1.v"}

# Specify delays are the tables' centre point, so they lie inside every table's range.
CENTRE = (2, 2)


def path_delays(library, cell_group, output):
    """(related pin, condition or None, rise ns, fall ns, slew, load) for each timing group of an output."""
    pins = [pin for pin in cell_group.find("pin") if pin.args == [output]]
    if len(pins) != 1:
        raise LibertyError(f"{cell_group.args[0]}: no pin {output} in the Liberty")
    found = []
    for timing in pins[0].find("timing"):
        groups = {group.kind: group for group in timing.groups}
        if "cell_rise" not in groups or "cell_fall" not in groups:
            raise LibertyError(f"{cell_group.args[0]}: a timing group of {output} lacks cell_rise or cell_fall")
        i, j = CENTRE
        slews, loads = axes(library, groups["cell_rise"])
        if len(slews) <= i or len(loads) <= j:
            raise LibertyError(f"{cell_group.args[0]}: tables of {output} have no centre point {CENTRE}")
        found.append((timing.attributes.get("related_pin"), timing.attributes.get("sdf_cond"),
                      values_of(groups["cell_rise"])[i][j], values_of(groups["cell_fall"])[i][j],
                      slews[i], loads[j]))
    return found


def module_text(cell, library, cell_group):
    function = FUNCTIONS[cell]
    outputs = list(function.outputs)
    ports = ", ".join(outputs + list(function.inputs))
    paths, points = [], set()
    for output in outputs:
        for related, condition, rise, fall, slew, load in path_delays(library, cell_group, output):
            if related not in function.inputs:
                raise LibertyError(f"{cell}: timing from {related!r}, which is not an input")
            prefix = f"if ({condition}) " if condition else "ifnone "
            paths.append(f"    {prefix}({related} => {output}) = ({rise:.3f}, {fall:.3f});")
            points.add((slew, load))
    note = ""
    if points:
        if len(points) != 1:
            raise LibertyError(f"{cell}: timing tables with other axes")
        slew, load = points.pop()
        note = (f"; path delays are {library.args[0]}'s table centres "
                f"(slew {slew:g} ns, load {load * 1000:g} fF)")
    lines = [f"// {cell}: {function.about}", f"// Written by atslice.verilog{note}.",
             "`timescale 1ns / 1ps", f"module {cell} ({ports});"]
    for output in outputs:
        lines.append(f"  output {output};")
    if function.inputs:
        lines.append(f"  input {', '.join(function.inputs)};")
    if outputs:
        lines.append("")
    for output, expression in function.outputs.items():
        lines.append(f"  assign {output} = {verilog(parse(expression))};")
    if paths:
        lines += ["", "  specify", *paths, "  endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def constraint_limits(library, cell_group):
    """Setup and hold limits as (kind, data pin, clock pin, ns), each the larger of its rise and fall
    tables' middle values, and pulse widths as ("width", edge, clock pin, ns) at the middle slew."""
    found = []
    for pin in cell_group.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type")
            groups = {group.kind: group for group in timing.groups}
            if kind in ("setup_rising", "hold_rising"):
                if "rise_constraint" not in groups or "fall_constraint" not in groups:
                    raise LibertyError(f"{cell_group.args[0]}: {kind} of {pin.args[0]} lacks a rise or fall table")
                centre = [values_of(groups[name]) for name in ("rise_constraint", "fall_constraint")]
                middle = [table[len(table) // 2][len(table[0]) // 2] for table in centre]
                found.append((kind.split("_")[0], pin.args[0], timing.attributes.get("related_pin"), max(middle)))
            elif kind == "min_pulse_width":
                for name, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if name not in groups:
                        raise LibertyError(f"{cell_group.args[0]}: pulse width of {pin.args[0]} lacks {name}")
                    widths = values_of(groups[name])[0]
                    found.append(("width", edge, pin.args[0], widths[len(widths) // 2]))
    return found


def model_text(cell, source, library, groups):
    """A hand-written model from cells/, with the writer's line after its first comment, and a
    specify block of path delays and limits from the tt Liberty."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].startswith(f"// {cell}:"):
        raise LibertyError(f"{source}: the model does not begin with its '// {cell}:' line")
    if "endmodule" not in lines:
        raise LibertyError(f"{source}: no endmodule")
    if cell not in groups:
        raise LibertyError(f"{library.args[0]}: no cell {cell}")
    group = groups[cell]
    paths, points = [], set()
    for output in FLIP_FLOPS[cell].outputs:
        for related, _, rise, fall, slew, load in path_delays(library, group, output):
            paths.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
            points.add((slew, load))
    limits = constraint_limits(library, group)
    if len(points) != 1 or not limits:
        raise LibertyError(f"{cell}: the tt Liberty has no clock-to-output tables on one axis, or no limits")
    for kind, first, second, value in limits:
        if kind == "setup":
            paths.append(f"    $setup({first}, posedge {second}, {value:.3f});")
        elif kind == "hold":
            paths.append(f"    $hold(posedge {second}, {first}, {value:.3f});")
        else:
            paths.append(f"    $width({first} {second}, {value:.3f});")
    slew, load = points.pop()
    note = (f"// Written by atslice.verilog from cells/{cell}.v; path delays are {library.args[0]}'s table "
            f"centres (slew {slew:g} ns, load {load * 1000:g} fF), and setup, hold and widths its constraint "
            f"tables' centres, the larger of rise and fall.")
    end = len(lines) - 1 - lines[::-1].index("endmodule")
    body = lines[1:end] + ["", "  specify", *paths, "  endspecify"] + lines[end:]
    return "\n".join([lines[0], note, *body]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.verilog")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)

    corner = load_corners()[TYPICAL]
    path = Path(args.lib) / f"{library_name(corner)}.lib"
    library = read(path)
    groups = {group.args[0]: group for group in library.find("cell")}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or sorted(FUNCTIONS) + sorted(SEQUENTIAL):
        if cell in SEQUENTIAL:
            (out / f"{cell}.v").write_text(model_text(cell, SEQUENTIAL[cell], library, groups))
            continue
        if cell not in groups:
            raise LibertyError(f"{path}: no cell {cell}")
        (out / f"{cell}.v").write_text(module_text(cell, library, groups[cell]))


if __name__ == "__main__":
    main()
