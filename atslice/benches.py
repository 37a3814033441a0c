"""Our own runs of the SPICE benches under benches/, on the netlists we name."""

import re
from pathlib import Path

from atslice.characterise.spice import MEASURE, SimulationError, header, run

PARAM = re.compile(r"^\.param\b", re.IGNORECASE)


def with_params(text, params):
    """The deck with each named .param default replaced; a name the deck lacks is an error."""
    lines, found = [], set()
    for line in text.splitlines():
        if PARAM.match(line):
            for name, value in params.items():
                pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)", re.IGNORECASE)
                line, count = pattern.subn(lambda match: match.group(1) + str(value), line)
                if count:
                    found.add(name)
        lines.append(line)
    missing = sorted(set(params) - found)
    if missing:
        raise SimulationError(f"no .param {missing[0]} in the deck")
    return "\n".join(lines) + "\n"


def figures(output, names):
    """Every value printed as 'name = number', in order, for each name asked for."""
    values = {name: [] for name in names}
    for name, number in MEASURE.findall(output):
        if name in values:
            values[name].append(float(number))
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise SimulationError(f"the bench printed no {missing[0]}")
    return values


def run_bench(deck, corner, netlists, folder, names, params=None, models=None):
    """Run a bench deck at one corner on the given netlists and return {name: [values]}.

    models replaces our own model and corner lines, for a header that signoff wrote.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck}: bench not found")
    title, _, body = deck.read_text().partition("\n")
    includes = []
    for path in netlists:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: netlist not found")
        includes.append(f".include {Path(path).resolve()}")
    head = header(corner) if models is None else models
    text = "\n".join([title, head.rstrip(), *includes, with_params(body, params or {})])
    run(text, folder, [])
    return figures((Path(folder) / "ngspice.out").read_text(), names)
