"""Kit cells composed into our cells' functions, timed from the kit's own Liberty tables."""

import itertools
from dataclasses import dataclass

from atslice.balance import BalanceError, imbalance_pct, interpolate, side_state
from atslice.liberty import LibertyError, axes, values_of
from atslice.logic import evaluate, parse


@dataclass(frozen=True)
class Instance:
    cell: str
    function: str
    output: str
    pins: dict


@dataclass(frozen=True)
class Composition:
    inputs: tuple
    outputs: tuple
    instances: dict

    def nets(self, values):
        """Every net's level for the input values; instances may come in any order."""
        levels = dict(values)
        waiting = dict(self.instances)
        while waiting:
            ready = [name for name, instance in waiting.items()
                     if all(net in levels for net in instance.pins.values())]
            if not ready:
                raise BalanceError(f"composition loops or lacks a driver: {sorted(waiting)}")
            for name in ready:
                instance = waiting.pop(name)
                pins = {pin: levels[net] for pin, net in instance.pins.items()}
                levels[instance.output] = evaluate(parse(instance.function), pins)
        return levels


XOR2 = ("sg13g2_xor2_1", "A^B")
NAND2 = ("sg13g2_nand2_1", "!(A&B)")
O21AI = ("sg13g2_o21ai_1", "!((A1|A2)&B1)")

# The kit composition of our full adder: two XOR2 for the sum, NAND2 of the
# NAND2 and the O21AI for the carry (52.6 um2).
FULL_ADDER = Composition(("A", "B", "CI"), ("S", "CO"), {
    "xor_p": Instance(*XOR2, "P", {"A": "A", "B": "B"}),
    "xor_s": Instance(*XOR2, "S", {"A": "P", "B": "CI"}),
    "nand_ab": Instance(*NAND2, "N1", {"A": "A", "B": "B"}),
    "oai": Instance(*O21AI, "N2", {"A1": "A", "A2": "B", "B1": "CI"}),
    "nand_co": Instance(*NAND2, "CO", {"A": "N1", "B": "N2"}),
})


def path(composition, start, output, state):
    """The instances from input `start` to `output` in one side state, as (name, pin, side levels).

    Exactly one instance input may change at each step, so a path that splits
    and joins again is refused.
    """
    low = composition.nets({**state, start: 0})
    high = composition.nets({**state, start: 1})
    if low[output] == high[output]:
        raise BalanceError(f"{start} does not reach {output} when {state}")
    changed = {net for net in low if low[net] != high[net]}

    def routes(net):
        if net == output:
            return [[]]
        found = []
        for name, inst in composition.instances.items():
            for pin, driver in inst.pins.items():
                if driver == net and inst.output in changed:
                    found += [[(name, pin)] + rest for rest in routes(inst.output)]
        return found

    found = routes(start)
    if len(found) != 1:
        raise BalanceError(f"{start}->{output}: {len(found)} changing paths when {state}")
    steps = []
    for name, pin in found[0]:
        inst = composition.instances[name]
        changing = [other for other, driver in inst.pins.items() if driver in changed]
        if changing != [pin]:
            raise BalanceError(f"{start}->{output}: instance {name} sees {len(changing)} changing inputs")
        steps.append((name, pin, {other: low[driver] for other, driver in inst.pins.items() if other != pin}))
    return steps


def kit_when(text):
    """The kit writes conditions such as '(!A1 * A2)'; as a conjunction of pins, '!A1&A2'."""
    return text.replace("*", "&").replace("(", "").replace(")", "").replace(" ", "")


def timing_group(library, cell, related, levels):
    """The kit's delay and transition tables of one arc, from the timing group whose `when` the levels meet."""
    groups = [group for group in library.find("cell") if group.args == [cell]]
    if len(groups) != 1:
        raise LibertyError(f"{library.args[0]}: no cell {cell}")
    pins = [pin for pin in groups[0].find("pin") if pin.attributes.get("direction") == "output"]
    if len(pins) != 1:
        raise LibertyError(f"{cell}: {len(pins)} output pins, expected one")
    output = pins[0].args[0]
    plain, matching = [], []
    for timing in pins[0].find("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        when = timing.attributes.get("when")
        if when is None:
            plain.append(timing)
        elif all(levels.get(pin) == value for pin, value in side_state(kit_when(when)).items()):
            matching.append(timing)
    chosen = matching or plain
    if len(chosen) != 1:
        raise LibertyError(f"{cell}: {len(chosen)} timing groups of {related}->{output} for {levels}")
    tables = {group.kind: group for group in chosen[0].groups}
    missing = [kind for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if kind not in tables]
    if missing:
        raise LibertyError(f"{cell}: {related}->{output} has no {missing[0]}")
    return tables


def pin_capacitance(library, cell, pin):
    groups = [group for group in library.find("cell") if group.args == [cell]]
    pins = [group for group in groups[0].find("pin") if group.args == [pin]] if len(groups) == 1 else []
    if len(pins) != 1 or "capacitance" not in pins[0].attributes:
        raise LibertyError(f"{cell}: no capacitance on pin {pin}")
    return float(pins[0].attributes["capacitance"])


@dataclass
class Table:
    """Just enough of a timing arc for balance.interpolate."""
    name: str
    slews: list
    loads: list


def lookup(library, group, slew, load, name):
    slews, loads = axes(library, group)
    return interpolate(Table(name, slews, loads), values_of(group), slew, load)


def edge_delay(library, composition, steps, output_load, edge, slew):
    """Delay through the path and the output edge, for one input edge ('rise' or 'fall')."""
    total = 0.0
    for name, pin, levels in steps:
        inst = composition.instances[name]
        low = evaluate(parse(inst.function), {**levels, pin: 0})
        high = evaluate(parse(inst.function), {**levels, pin: 1})
        rising = (edge == "rise") == (high > low)
        load = sum(pin_capacitance(library, other.cell, other_pin)
                   for other in composition.instances.values()
                   for other_pin, driver in other.pins.items() if driver == inst.output)
        if inst.output in composition.outputs:
            load += output_load
        tables = timing_group(library, inst.cell, pin, levels)
        label = f"{inst.cell} {pin}"
        total += lookup(library, tables["cell_rise" if rising else "cell_fall"], slew, load, label)
        slew = lookup(library, tables["rise_transition" if rising else "fall_transition"], slew, load, label)
        edge = "rise" if rising else "fall"
    return total, edge


def arc_delays(library, composition, start, output, state, slew, load):
    """(rise, fall) of the output in ns for one input and side state."""
    steps = path(composition, start, output, state)
    found = {}
    for edge in ("rise", "fall"):
        delay, out_edge = edge_delay(library, composition, steps, load, edge, slew)
        found[out_edge] = delay
    return found["rise"], found["fall"]


def sensitised(composition):
    """Every (input, output, side state) in which the output follows the input."""
    for output in composition.outputs:
        for start in composition.inputs:
            others = [pin for pin in composition.inputs if pin != start]
            for values in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, values))
                if composition.nets({**state, start: 0})[output] != composition.nets({**state, start: 1})[output]:
                    yield start, output, state


def worst(library, composition, slews, loads):
    """(imbalance %, label, slew, load) of the worst arc and point; the first wins a tie."""
    found = None
    for start, output, state in sensitised(composition):
        for slew, load in itertools.product(slews, loads):
            share = imbalance_pct(*arc_delays(library, composition, start, output, state, slew, load))
            if found is None or share > found[0]:
                label = f"{start}->{output} when " + "&".join(pin if value else "!" + pin for pin, value in state.items())
                found = (share, label, slew, load)
    return found


def slowest(library, composition, slew, load):
    """(delay ns, label) of the slowest arc edge at one point; the first wins a tie."""
    found = None
    for start, output, state in sensitised(composition):
        delay = max(arc_delays(library, composition, start, output, state, slew, load))
        if found is None or delay > found[0]:
            found = (delay, f"{start}->{output}")
    return found
