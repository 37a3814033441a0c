"""Liberty files written from our characterisation results, and a reader for them."""

import argparse
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from atslice.cdl import read_ports
from atslice.characterise.arcs import DELAY_SHARE, SLEW_HIGH, SLEW_LOW
from atslice.characterise.sequential import FLIP_FLOPS
from atslice.characterise.spice import load_corners
from atslice.lef import macro_sizes
from atslice.logic import FUNCTIONS
from atslice.tables import ROOT

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(ValueError):
    """A Liberty file or result that can't be used."""


def library_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    return f"atslice_{corner.name}_{volts}V_{corner.temp:g}C"


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, values, indent):
    pad = " " * indent
    rows = f", \\\n{pad}    ".join(row(line) for line in values)
    return [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\", f"{pad}    {rows} \\", f"{pad}  );", f"{pad}}}"]


def lef_area(cell, folder):
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF to take the area from")
    sizes = macro_sizes(path)
    if cell not in sizes:
        raise LibertyError(f"{path}: no SIZE line")
    width, height = sizes[cell]
    return width * height


def load_result(folder, cell, corner):
    path = Path(folder) / f"{cell}.{corner}.json"
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation result")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not readable: {error}") from error


def check_tables(result, arc):
    shape = (len(result["slews"]), len(result["loads"]))
    for name in TABLES + ("rise_energy", "fall_energy"):
        values = arc.get(name)
        if (not isinstance(values, list) or len(values) != shape[0]
                or any(not isinstance(line, list) or len(line) != shape[1] for line in values)
                or any(not isinstance(value, (int, float)) for line in values for value in line)):
            raise LibertyError(f"{result['cell']} {result['corner']}: {arc['input']}->{arc['output']} "
                               f"when {arc['when']}: table {name} is missing or not {shape[0]} by {shape[1]}")
        if name in TABLES and any(value <= 0 for line in values for value in line):
            raise LibertyError(f"{result['cell']} {result['corner']}: {name} of {arc['input']} "
                               f"when {arc['when']} holds a value that is not positive")


def slowest(states, slews, loads):
    """The default group of an arc: at each point, the slower side state of each output edge."""
    merged = {name: [[0.0] * len(loads) for _ in slews] for name in TABLES}
    for i in range(len(slews)):
        for j in range(len(loads)):
            for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                chosen = max(states, key=lambda state: state[delay][i][j])
                merged[delay][i][j] = chosen[delay][i][j]
                merged[slew][i][j] = chosen[slew][i][j]
    for name in ("rise_energy", "fall_energy"):
        merged[name] = [[sum(state[name][i][j] for state in states) / len(states)
                         for j in range(len(loads))] for i in range(len(slews))]
    senses = {state["sense"] for state in states}
    merged["sense"] = senses.pop() if len(senses) == 1 else "non_unate"
    return merged


def timing_group(related, group, when=None, sdf_cond=None):
    lines = ["      timing () {", f'        related_pin : "{related}";']
    if when:
        lines += [f'        when : "{when}";', f'        sdf_cond : "{sdf_cond}";']
    lines += [f"        timing_sense : {group['sense']};", "        timing_type : combinational;"]
    for name in TABLES:
        lines += table(name, "delay_template", group[name], 8)
    return lines + ["      }"]


def power_group(related, group, when=None):
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    if when:
        lines.append(f'        when : "{when}";')
    lines += table("rise_power", "energy_template", group["rise_energy"], 8)
    lines += table("fall_power", "energy_template", group["fall_energy"], 8)
    return lines + ["      }"]


def cell_text(cell, result, area):
    function = FUNCTIONS[cell]
    ports = read_ports(ROOT / "cells" / f"{cell}.cdl", cell)
    lines = [f"  cell ({cell}) {{", f"    area : {area:.4f};"]
    if not function.outputs:
        return lines + ["    dont_use : true;", "    dont_touch : true;", "  }"]

    leakage = result["leakage"]
    if len(leakage) != 2 ** len(function.inputs):
        raise LibertyError(f"{cell} {result['corner']}: {len(leakage)} leakage states, "
                           f"expected {2 ** len(function.inputs)}")
    lines.append(f"    cell_leakage_power : {number(sum(e['power_pw'] for e in leakage) / len(leakage))};")
    for entry in leakage:
        when = "&".join(pin if entry["vector"][pin] else "!" + pin for pin in function.inputs)
        lines += ["    leakage_power () {", f"      value : {number(entry['power_pw'])};",
                  f'      when : "{when}";', "    }"]

    arcs = result["arcs"]
    for arc in arcs:
        check_tables(result, arc)
    for pin in function.inputs:
        mine = [arc for arc in arcs if arc["input"] == pin]
        if not mine:
            raise LibertyError(f"{cell} {result['corner']}: no arc from input {pin}")
        rise = sum(arc["capacitance"]["rise"] for arc in mine) / len(mine)
        fall = sum(arc["capacitance"]["fall"] for arc in mine) / len(mine)
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(result['slews'][-1])};", "    }"]
    for output, expression in function.outputs.items():
        if ports.get(output) != "output":
            raise LibertyError(f"{cell}: {output} is not an output of the schematic")
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{expression}";',
                  f"      max_capacitance : {number(result['loads'][-1])};"]
        powers = []
        for pin in function.inputs:
            states = [arc for arc in arcs if arc["input"] == pin and arc["output"] == output]
            if len(states) == 1:
                lines += timing_group(pin, states[0])
                powers += power_group(pin, states[0])
                continue
            for state in states:
                lines += timing_group(pin, state, state["when"], state["sdf_cond"])
                powers += power_group(pin, state, state["when"])
            if states:
                merged = slowest(states, result["slews"], result["loads"])
                lines += timing_group(pin, merged)
                powers += power_group(pin, merged)
        lines += powers + ["    }"]
    return lines + ["  }"]


# flip-flops

CONSTRAINTS = (("setup", "setup_rising"), ("hold", "hold_rising"))
PULSES = (("high", "rise_constraint"), ("low", "fall_constraint"))


def grid(values, rows, columns):
    return (isinstance(values, list) and len(values) == rows
            and all(isinstance(line, list) and len(line) == columns for line in values)
            and all(isinstance(value, (int, float)) for line in values for value in line))


def check_flop(result):
    """Refuse a flip-flop result with a missing or garbled arc, naming it."""
    where = f"{result.get('cell')} {result.get('corner')}"
    slews, loads = result.get("slews", []), result.get("loads", [])
    size = len(result.get("constraint_slews", []))
    if size == 0:
        raise LibertyError(f"{where}: no constraint slews")
    outputs = {arc.get("output"): arc for arc in result.get("clock_arcs", [])}
    for output, expression in FLOP_OUTPUTS[result["cell"]].items():
        arc = outputs.get(output)
        if arc is None:
            raise LibertyError(f"{where}: no arc {result['clock']}->{output}")
        for name in TABLES + ("rise_energy", "fall_energy"):
            if not grid(arc.get(name), len(slews), len(loads)):
                raise LibertyError(f"{where}: {result['clock']}->{output}: table {name} is missing or not "
                                   f"{len(slews)} by {len(loads)}")
            if name in TABLES and any(value <= 0 for line in arc[name] for value in line):
                raise LibertyError(f"{where}: {result['clock']}->{output}: {name} holds a value that is not positive")
    found = {(item.get("kind"), item.get("pin")): item for item in result.get("constraints", [])}
    for pin in result.get("data", []):
        for kind, _ in CONSTRAINTS:
            item = found.get((kind, pin))
            if item is None:
                raise LibertyError(f"{where}: no {kind} of {pin}")
            for edge in ("rise", "fall"):
                if not grid(item.get(edge), size, size):
                    raise LibertyError(f"{where}: {kind} of {pin} {edge} is missing or not {size} by {size}")
    for label, _ in PULSES:
        widths = result.get("pulse_width", {}).get(label)
        if (not isinstance(widths, list) or len(widths) != size
                or any(not isinstance(value, (int, float)) or value <= 0 for value in widths)):
            raise LibertyError(f"{where}: {label} pulse width of {result.get('clock')} is missing, "
                               f"not {size} values or not positive")
    for pin in [result.get("clock"), *result.get("data", [])]:
        entry = result.get("pins", {}).get(pin)
        if (entry is None or any(not isinstance(entry.get("capacitance", {}).get(edge), (int, float))
                                 for edge in ("rise", "fall"))
                or any(not isinstance(entry.get(f"{edge}_energy"), list) or len(entry[f"{edge}_energy"]) != len(slews)
                       for edge in ("rise", "fall"))):
            raise LibertyError(f"{where}: pin {pin} has no capacitance or energy for both edges")
    if len(result.get("leakage", [])) != 2 ** (len(result.get("data", [])) + 2):
        raise LibertyError(f"{where}: {len(result.get('leakage', []))} leakage states, "
                           f"expected {2 ** (len(result.get('data', [])) + 2)}")


# Functions of the flip-flop's outputs, and its master as a statetable: the master
# follows CK low only while DP and DN agree, and the slave takes it on CK rising.
FLOP_OUTPUTS = {cell: {output: "IQ" if follows else "IQN" for output, follows in flop.outputs.items()}
                for cell, flop in FLIP_FLOPS.items()}
STATETABLE = {"atslice_tsdff_1": ('"CK DP DN", "IQM"', [
    "H - - : - : N", "L H H : - : H", "L L L : - : L", "L H L : - : N", "L L H : - : N"])}


def vector(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def flop_text(cell, result, area):
    check_flop(result)
    ports = read_ports(ROOT / "cells" / f"{cell}.cdl", cell)
    clock, data = result["clock"], result["data"]
    leakage = result["leakage"]
    # the cell rests with its data pins agreed; a split pair draws the master's contention
    resting = [entry for entry in leakage if len({entry["vector"][pin] for pin in data}) == 1]
    lines = [f"  cell ({cell}) {{", f"    area : {area:.4f};",
             f"    cell_leakage_power : {number(sum(e['power_pw'] for e in resting) / len(resting))};"]
    for entry in leakage:
        when = "&".join(pin if value else "!" + pin for pin, value in entry["vector"].items())
        lines += ["    leakage_power () {", f"      value : {number(entry['power_pw'])};",
                  f'      when : "{when}";', "    }"]
    header, rows = STATETABLE[cell]
    table_rows = ", \\\n".join(" " * 15 + row if index else row for index, row in enumerate(rows))
    lines += [f"    statetable ({header}) {{", f'      table : "{table_rows}";', "    }",
              "    pin (IQM) {", "      direction : internal;", '      internal_node : "IQM";', "    }",
              "    ff (IQ, IQN) {", f'      clocked_on : "{clock}";', '      next_state : "IQM";', "    }"]

    def capacitance(pin):
        rise, fall = (result["pins"][pin]["capacitance"][edge] for edge in ("rise", "fall"))
        return [f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                f"      fall_capacitance : {number(fall)};", f"      max_transition : {number(result['slews'][-1])};"]

    def pin_power(pin, when=None):
        group = ["      internal_power () {"] + ([f'        when : "{when}";'] if when else [])
        group += [f"        rise_power (passive_energy_template) {{",
                  f"          values ({vector(result['pins'][pin]['rise_energy'])});", "        }",
                  f"        fall_power (passive_energy_template) {{",
                  f"          values ({vector(result['pins'][pin]['fall_energy'])});", "        }", "      }"]
        return group

    constraints = {(item["kind"], item["pin"]): item for item in result["constraints"]}
    for pin in data:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      nextstate_type : data;", *capacitance(pin)]
        for kind, timing_type in CONSTRAINTS:
            item = constraints[(kind, pin)]
            lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {timing_type};"]
            lines += table("rise_constraint", "constraint_template", item["rise"], 8)
            lines += table("fall_constraint", "constraint_template", item["fall"], 8)
            lines.append("      }")
        lines += pin_power(pin, clock) + ["    }"]

    lines += [f"    pin ({clock}) {{", "      direction : input;", "      clock : true;", *capacitance(clock),
              "      timing () {", f'        related_pin : "{clock}";', "        timing_type : min_pulse_width;"]
    for label, name in PULSES:
        lines += [f"        {name} (width_template) {{", f"          values ({vector(result['pulse_width'][label])});",
                  "        }"]
    lines += ["      }", *pin_power(clock), "    }"]

    for output, expression in FLOP_OUTPUTS[cell].items():
        if ports.get(output) != "output":
            raise LibertyError(f"{cell}: {output} is not an output of the schematic")
        arc = next(item for item in result["clock_arcs"] if item["output"] == output)
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{expression}";',
                  f"      max_capacitance : {number(result['loads'][-1])};",
                  "      timing () {", f'        related_pin : "{clock}";', "        timing_type : rising_edge;",
                  "        timing_sense : non_unate;"]
        for name in TABLES:
            lines += table(name, "delay_template", arc[name], 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
        lines += table("rise_power", "energy_template", arc["rise_energy"], 8)
        lines += table("fall_power", "energy_template", arc["fall_energy"], 8)
        lines += ["      }", "    }"]
    return lines + ["  }"]


def flop_templates(result):
    slews = ", ".join(number(value) for value in result["slews"])
    constraint = ", ".join(number(value) for value in result["constraint_slews"])
    return [
        "  lu_table_template (constraint_template) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{constraint}");',
        f'    index_2 ("{constraint}");',
        "  }",
        "  lu_table_template (width_template) {",
        "    variable_1 : related_pin_transition;",
        f'    index_1 ("{constraint}");',
        "  }",
        "  power_lut_template (passive_energy_template) {",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{slews}");',
        "  }",
    ]


def library_text(corner, results, areas):
    first = results[0]
    name = library_name(corner)
    slews = ", ".join(number(value) for value in first["slews"])
    loads = ", ".join(number(value) for value in first["loads"])
    lines = [
        f"/* {name}: written by atslice.liberty from our ngspice runs on the extracted netlists. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, pf);",
        *[f"  {kind}_threshold_pct_{edge} : {DELAY_SHARE * 100:g};"
          for kind in ("input", "output") for edge in ("rise", "fall")],
        *[f"  slew_{bound}_threshold_pct_{edge} : {share * 100:g};"
          for bound, share in (("lower", SLEW_LOW), ("upper", SLEW_HIGH)) for edge in ("rise", "fall")],
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
    ]
    flops = [result for result in results if "clock_arcs" in result]
    if flops:
        lines += flop_templates(flops[0])
    for result in results:
        if flops and "clock_arcs" in result and result["constraint_slews"] != flops[0]["constraint_slews"]:
            raise LibertyError(f"{result['cell']} {result['corner']}: constraint axes differ from {flops[0]['cell']}")
        if (result["slews"], result["loads"]) != (first["slews"], first["loads"]):
            raise LibertyError(f"{result['cell']} {result['corner']}: table axes differ from {first['cell']}")
        if abs(result["vdd"] - corner.vdd) > 1e-9 or abs(result["temp"] - corner.temp) > 1e-9:
            raise LibertyError(f"{result['cell']}: characterised at {result['vdd']} V, {result['temp']} C, "
                               f"not at corner {corner.name}")
        if "clock_arcs" in result:
            lines += flop_text(result["cell"], result, areas[result["cell"]])
        else:
            lines += cell_text(result["cell"], result, areas[result["cell"]])
    return "\n".join(lines + ["}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.liberty")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    cells = args.cells or sorted(FUNCTIONS) + sorted(FLIP_FLOPS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    areas = {cell: lef_area(cell, args.lef) for cell in cells}
    for corner in load_corners().values():
        results = [load_result(args.results, cell, corner.name) for cell in cells]
        path = out / f"{library_name(corner)}.lib"
        path.write_text(library_text(corner, results, areas))
        print(f"wrote {path}")


# reader

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^\[\]]+)|(\\\n)|([(){};:,]))', re.DOTALL)


def lex(text, name):
    position, found = 0, []
    while True:
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"{name}: line {line}: unreadable text {rest[:20]!r}")
            return found
        comment, quoted, word, _, symbol = match.groups()
        if quoted is not None:
            found.append(("text", quoted[1:-1].replace("\\\n", "")))
        elif word is not None:
            found.append(("word", word))
        elif symbol is not None:
            found.append(("symbol", symbol))
        position = match.end()


def read(path):
    """The top library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    items = lex(path.read_text(), path.name)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(items) or items[position] != ("symbol", symbol):
            got = items[position][1] if position < len(items) else "end of file"
            raise LibertyError(f"{path.name}: expected {symbol!r}, found {got!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(items) and items[position] != ("symbol", ")"):
            kind, value = items[position]
            if kind == "symbol" and value != ",":
                raise LibertyError(f"{path.name}: unexpected {value!r} in an argument list")
            if value != ",":
                values.append(value)
            position += 1
        expect(")")
        return values

    def statement(parent):
        nonlocal position
        kind, name = items[position]
        if kind != "word":
            raise LibertyError(f"{path.name}: expected a name, found {name!r}")
        position += 1
        if position < len(items) and items[position] == ("symbol", ":"):
            position += 1
            if position >= len(items) or items[position][0] == "symbol":
                raise LibertyError(f"{path.name}: {name} has no value")
            parent.attributes[name] = items[position][1]
            position += 1
            expect(";")
            return
        values = arguments()
        if position < len(items) and items[position] == ("symbol", "{"):
            position += 1
            group = Group(name, values)
            while position < len(items) and items[position] != ("symbol", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
            return
        expect(";")
        parent.complex.setdefault(name, []).append(values)

    root = Group("file", [])
    while position < len(items):
        statement(root)
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path.name}: expected one library group, found {len(libraries)}")
    return libraries[0]


def values_of(group):
    """A table's values as rows of floats."""
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"{group.kind}: no values")
    try:
        return [[float(value) for value in line.split(",")] for line in rows[0]]
    except ValueError as error:
        raise LibertyError(f"{group.kind}: unreadable value: {error}") from error


def axes(library, table):
    """(index_1, index_2) of a table group: its own, else its template's."""
    def index(group, name):
        return [float(value) for value in group.complex[name][0][0].split(",")]

    try:
        if "index_1" in table.complex and "index_2" in table.complex:
            return index(table, "index_1"), index(table, "index_2")
        for group in library.groups:
            if group.args == table.args and group.kind in ("lu_table_template", "power_lut_template"):
                return index(group, "index_1"), index(group, "index_2")
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"{table.kind} ({', '.join(table.args)}): unreadable index: {error}") from error
    raise LibertyError(f"{table.kind}: no template {', '.join(table.args)}")


if __name__ == "__main__":
    main()
