"""Closest drain-to-drain distance of a cell's sensitive node pairs, measured on its GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from atslice.tables import ROOT, TableError, load_rules, load_sizing

DBU = 0.001
GOOD = 0
UNDER = 1
BROKEN = 2


class MeasureError(Exception):
    """A measurement that can't be made."""


@dataclass
class Spacing:
    first: str
    second: str
    squared: float
    near_first: tuple
    near_second: tuple

    @property
    def distance(self):
        return self.squared ** 0.5 * DBU


class ThreeTerminal(db.NetlistSpiceReaderDelegate):
    """MOS lines as three-terminal devices, because the extraction has no bulk terminal."""

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "M":
            self.error(f"element {element}{name} is not a MOS device")
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(model)
        if kind is None:
            kind = db.DeviceClassMOS3Transistor()
            kind.name = model
            netlist.add(kind)
        device = circuit.create_device(kind, name)
        for terminal, net in zip(("D", "G", "S"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters.get("W", 0.0) * 1e6)
        device.set_parameter("L", parameters.get("L", 0.0) * 1e6)
        return True


def read_layout(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"no GDS at {shown(gds)}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"{shown(gds)} is not readable as GDS: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise MeasureError(f"{shown(gds)} holds no cell {cell}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise MeasureError(f"{shown(gds)} has a database unit of {layout.dbu} um, not {DBU} um")
    top.flatten(True)
    return layout, top


def extract(layout, top, layers):
    """Nets and MOS devices of the top cell, and the source/drain layers of both kinds."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        index = layout.layer(*layers[name])
        if name.endswith(".text"):
            return l2n.make_text_layer(index, name)
        return l2n.make_polygon_layer(index, name)

    activ, poly, cont, psd = layer("Activ"), layer("GatPoly"), layer("Cont"), layer("pSD")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    text1, text2 = layer("Metal1.text"), layer("Metal2.text")

    # gates and diffusion
    gate = activ & poly
    pgate, ngate = gate & psd, gate - psd
    diffusion = activ - poly
    pdiff = (diffusion & psd).interacting(pgate)
    ndiff = (diffusion - psd).interacting(ngate)
    l2n.register(pdiff, "pdiff")
    l2n.register(ndiff, "ndiff")

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("sg13_lv_pmos"), {"SD": pdiff, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("sg13_lv_nmos"), {"SD": ndiff, "G": ngate, "P": poly})

    # connectivity
    for region in (pdiff, ndiff, poly, cont, metal1, via1, metal2):
        l2n.connect(region)
    for lower, upper in ((pdiff, cont), (ndiff, cont), (poly, cont), (cont, metal1),
                         (metal1, via1), (via1, metal2), (metal1, text1), (metal2, text2)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, (pdiff, ndiff)


def read_schematic(path, cell):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no schematic at {shown(path)}")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(ThreeTerminal()))
    except RuntimeError as error:
        raise MeasureError(f"{shown(path)} is not readable as CDL: {error}") from error
    circuit = netlist.circuit_by_name(cell)
    if circuit is None or next(circuit.each_device(), None) is None:
        raise MeasureError(f"{shown(path)} holds no devices of .SUBCKT {cell}")
    return netlist, circuit


def match(l2n, top, schematic, circuit, nodes):
    """Layout net of each node, from a compare that must pass and leave the node unambiguous."""
    extracted = l2n.netlist()
    ports = {pin.name().upper() for pin in circuit.each_pin()}
    for net in list(extracted.circuit_by_name(top.name).each_net()):
        if net.name.upper() in ports:
            net.circuit().connect_pin(net.circuit().create_pin(net.name), net)

    # sizes are left out of the compare, fingers are merged into one device
    ignore = (db.EqualDeviceParameters.ignore(db.DeviceClassMOS3Transistor.PARAM_W)
              + db.EqualDeviceParameters.ignore(db.DeviceClassMOS3Transistor.PARAM_L))
    for netlist in (extracted, schematic):
        netlist.combine_devices()
        for kind in netlist.each_device_class():
            kind.equal_parameters = ignore

    xref = db.NetlistCrossReference()
    same = db.NetlistComparer().compare(extracted, schematic, xref)
    circuits = next((pair for pair in xref.each_circuit_pair()
                     if pair.second() and pair.second().name == circuit.name), None)
    if not same or circuits is None:
        misses = 0
        if circuits is not None:
            misses = sum(net.status() != db.NetlistCrossReference.Match for net in xref.each_net_pair(circuits))
        raise MeasureError(f"layout does not match the schematic ({misses} nets unmatched)")

    found = {}
    for net in xref.each_net_pair(circuits):
        if net.second() is not None and net.second().name.upper() in nodes:
            found[net.second().name.upper()] = net
    for node in sorted(nodes):
        if node not in found or found[node].first() is None:
            raise MeasureError(f"node {node} has no net in the layout")
        if found[node].status() != db.NetlistCrossReference.Match:
            raise MeasureError(f"node {node} is matched ambiguously, so its layout net is not known")
    return {node: net.first() for node, net in found.items()}


def nearest(point, edge):
    """Squared distance from a point to an edge, and the point of the edge nearest to it."""
    dx, dy = edge.dx(), edge.dy()
    ux, uy = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    along = ux * dx + uy * dy
    if length == 0 or along <= 0:
        return ux * ux + uy * uy, (edge.p1.x, edge.p1.y)
    if along >= length:
        return (point.x - edge.p2.x) ** 2 + (point.y - edge.p2.y) ** 2, (edge.p2.x, edge.p2.y)
    cross = dx * uy - dy * ux
    share = along / length
    return cross * cross / length, (edge.p1.x + share * dx, edge.p1.y + share * dy)


def closest(first, second):
    """Squared edge-to-edge distance of two regions and the two points that give it."""
    best = None
    for one in first.edges().each():
        for other in second.edges().each():
            for point, edge, flipped in ((one.p1, other, False), (one.p2, other, False),
                                         (other.p1, one, True), (other.p2, one, True)):
                squared, near = nearest(point, edge)
                if best is None or squared < best[0]:
                    ends = (near, (point.x, point.y)) if flipped else ((point.x, point.y), near)
                    best = (squared, *ends)
    return best


def measure(cell, gds, schematic, pairs, layers):
    """One Spacing per pair, in the order given."""
    nodes = {name.upper() for pair in pairs for name in pair}
    layout, top = read_layout(gds, cell)
    netlist, circuit = read_schematic(schematic, cell)
    missing = sorted(node for node in nodes if circuit.net_by_name(node) is None)
    if missing:
        raise MeasureError(f"{', '.join(missing)}: not a net of the schematic {shown(schematic)}")

    l2n, diffusion = extract(layout, top, layers)
    nets = match(l2n, top, netlist, circuit, nodes)
    drains = {}
    for node in sorted(nodes):
        region = db.Region()
        for layer in diffusion:
            region += l2n.shapes_of_net(nets[node], layer, True)
        if region.is_empty():
            raise MeasureError(f"node {node} has no diffusion in the layout")
        drains[node] = region.merged()

    return [Spacing(a, b, *closest(drains[a.upper()], drains[b.upper()])) for a, b in pairs]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_report(path, cell, command, gds, spacings, rule, error=None):
    lines = [f"Generated by `{command}` from `{shown(gds)}`. Edits are lost when it runs again.", "",
             f"# {cell}: sensitive drain pairs", ""]
    if error:
        lines += [f"No measurement: {error}."]
    else:
        lines += ["Each row is the closest edge-to-edge distance between the source/drain diffusion of the "
                  "two nodes, taken on the GDS with the nets matched to the schematic. The rule is "
                  "`sensitive_pair_spacing` in `rules/sg13g2.yaml`.", "",
                  "| pair | closest drain-to-drain distance (um) | rule (um) | result |",
                  "| --- | --- | --- | --- |"]
        for spacing in spacings:
            result = "pass" if spacing.squared >= rule ** 2 else "under the sensitive pair spacing"
            lines.append(f"| {spacing.first}, {spacing.second} | {spacing.distance:.3f} | "
                         f"{rule * DBU:.3f} | {result} |")
        worst = min(spacings, key=lambda spacing: spacing.squared)
        lines += ["", f"The closest pair is {worst.first}, {worst.second} at {worst.distance:.3f} um."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="atslice.pairs",
        epilog="Exit status is 0 when every pair keeps the rule, 1 when a pair is under it "
               "and 2 when nothing was measured.")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--pair", nargs=2, action="append", metavar="NET",
                        help="a pair to measure in place of the cell's sensitive_pairs")
    parser.add_argument("--report")
    args = parser.parse_args(argv)

    cell = args.cell
    gds = Path(args.gds or ROOT / "build" / "gds" / f"{cell}.gds")
    schematic = Path(args.schematic or ROOT / "cells" / f"{cell}.cdl")
    short = cell.removeprefix("atslice_").removesuffix("_1")
    report = Path(args.report or ROOT / "reports" / f"{short}_pairs.md")
    command = " ".join(["python3 -m atslice.pairs", *argv])

    try:
        rules = load_rules()
        rule = round(rules["sensitive_pair_spacing"] / DBU)
        pairs = [tuple(pair) for pair in args.pair or ()]
        if not pairs:
            pairs = load_sizing().get(cell, {}).get("sensitive_pairs", ())
        if not pairs:
            raise MeasureError(f"no sensitive_pairs listed for {cell}")
        spacings = measure(cell, gds, schematic, pairs, rules.layers)
    # klayout raises RuntimeError for its own failures, which end as no measurement, never as exit status 1
    except (MeasureError, TableError, RuntimeError) as failure:
        print(f"PAIRS ERROR {cell}: {failure}")
        write_report(report, cell, command, gds, [], 0, failure)
        return BROKEN

    under = 0
    for spacing in spacings:
        a, b = spacing.near_first, spacing.near_second
        where = f"({a[0] * DBU:.3f}, {a[1] * DBU:.3f}) to ({b[0] * DBU:.3f}, {b[1] * DBU:.3f})"
        if spacing.squared < rule ** 2:
            under += 1
            verdict = f"under the sensitive pair spacing of {rule * DBU:.3f} um"
        else:
            verdict = "pass"
        print(f"{spacing.first} {spacing.second}: {spacing.distance:.3f} um at {where}, {verdict}")

    write_report(report, cell, command, gds, spacings, rule)
    worst = min(spacings, key=lambda spacing: spacing.squared)
    closest_text = f"closest {worst.first} {worst.second} at {worst.distance:.3f} um"
    if under:
        print(f"PAIRS FAIL {cell}: {under} of {len(spacings)} pairs under the sensitive pair spacing, "
              f"{closest_text}")
        return UNDER
    print(f"PAIRS PASS {cell}: {len(spacings)} pairs, {closest_text}")
    return GOOD


if __name__ == "__main__":
    sys.exit(main())
