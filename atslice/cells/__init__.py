"""Layout scripts, one per cell."""

from importlib import import_module

CELLS = {
    "atslice_tap_1": "tap",
    "atslice_xor2_1": "xor2",
    "atslice_maj3_1": "maj3",
    "atslice_fa_1": "fa",
    "atslice_tsdly_1": "tsdly",
    "atslice_tsdff_1": "tsdff",
}


def draw(name, rules, template, sizing):
    if name not in CELLS:
        raise KeyError(f"no layout script for cell {name!r}")
    module = import_module(f"atslice.cells.{CELLS[name]}")
    entry = sizing[name]
    if entry.get("stages") is not None:
        return module.draw(name, rules, template, entry["balanced"], entry["stages"])
    return module.draw(name, rules, template, entry["balanced"])
