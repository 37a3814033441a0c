"""Ports of a hand-written CDL subcircuit."""

import re
from pathlib import Path

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


def read_ports(path, cell):
    """Ordered {port: direction} from the .SUBCKT line and its *.PININFO comment."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no schematic for {cell}")
    order, directions = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            order = words[2:]
        elif order is not None and line.upper().startswith("*.PININFO"):
            for item in words[1:]:
                match = re.fullmatch(r"([^:]+):([IOB])", item)
                if not match:
                    raise ValueError(f"{path}: {cell}: unreadable PININFO item {item!r}")
                directions[match[1]] = DIRECTIONS[match[2]]
        elif order is not None and words and words[0].upper() == ".ENDS":
            break
    if order is None:
        raise ValueError(f"{path}: no .SUBCKT {cell}")
    missing = [port for port in order if port not in directions]
    if missing or set(directions) - set(order):
        raise ValueError(f"{path}: {cell}: PININFO and port list differ ({missing or sorted(set(directions) - set(order))})")
    return {port: directions[port] for port in order}
