"""Drawing primitives for row cells on klayout.db, in database units (1 nm)."""

import math
from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001
OPEN = math.inf


def nm(um):
    return int(round(um / DBU))


class Canvas:
    """One cell being drawn, with the rule table and template at hand in nm."""

    def __init__(self, name, rules, template):
        self.rules = rules
        self.template = template
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.grid = nm(rules.grid)
        self.height = nm(template.site_height)
        self.layer_index = {
            key: self.layout.layer(layer, datatype)
            for key, (layer, datatype) in rules.layers.items()
        }

    def rule(self, key):
        return nm(self.rules[key])

    def area(self, key):
        """An area rule in square nm."""
        return round(self.rules[key] / DBU ** 2)

    def row(self, key):
        return nm(self.template.row[key])

    def snap(self, value):
        return int(round(value / self.grid)) * self.grid

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if left == right or bottom == top:
            raise ValueError(f"{self.name}: empty {layer} box at {x1},{y1}")
        self.cell.shapes(self.layer_index[layer]).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layer_index[layer + ".text"]).insert(db.Text(text, x, y))

    def pin(self, layer, box, text, at=None):
        """Metal drawn, marked as pin and labelled."""
        self.box(layer, box.left, box.bottom, box.right, box.top)
        self.box(layer + ".pin", box.left, box.bottom, box.right, box.top)
        x, y = at if at else (box.center().x, box.center().y)
        self.label(layer, x, y, text)

    # cuts

    def contact(self, x, y):
        half = self.rule("cont_size") // 2
        return self.box("Cont", x - half, y - half, x + half, y + half)

    def via1(self, x, y, metal1_endcap_vertical=True):
        """Via1 with Metal1 and Metal2 landing pads, endcaps on the named axis."""
        half = self.rule("via1_size") // 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        side1 = half + self.rule("metal1_via1_enclosure")
        cap1 = half + self.rule("metal1_via1_endcap")
        side2 = half + self.rule("metal2_via1_enclosure")
        cap2 = half + self.rule("metal2_via1_endcap")
        if metal1_endcap_vertical:
            self.box("Metal1", x - side1, y - cap1, x + side1, y + cap1)
        else:
            self.box("Metal1", x - cap1, y - side1, x + cap1, y + side1)
        metal2_half_width = max(side2, self.rule("metal2_width") // 2)
        self.box("Metal2", x - metal2_half_width, y - cap2, x + metal2_half_width, y + cap2)

    def poly_contact(self, x, y, pad_x=None, landing_width=None, vertical=False):
        """Contact on GatPoly with its pad and a Metal1 landing.

        The pad may sit beside the gate column (pad_x) with a poly neck to it.
        A landing_width widens the Metal1 to meet the minimum area.
        """
        half = self.rule("cont_size") // 2
        pad = half + self.rule("cont_poly_enclosure")
        centre = x if pad_x is None else pad_x
        self.contact(centre, y)
        self.box("GatPoly", min(x, centre - pad), y - pad, max(x, centre + pad), y + pad)
        cap = half + self.rule("metal1_cont_endcap")
        if vertical:
            return self.box("Metal1", centre - half, y - cap, centre + half, y + cap)
        side = max(cap, (landing_width or 0) // 2)
        return self.box("Metal1", centre - side, y - half, centre + side, y + half)

    def track(self, x, rounding="nearest"):
        """The Metal2 track nearest x ("nearest"), at or above it ("up") or at or below it ("down").

        Tracks are one per CoreSite from the cell's origin, as in the kit's technology LEF.
        """
        pitch = nm(self.template.site_width)
        if rounding == "up":
            return -(-x // pitch) * pitch
        if rounding == "down":
            return x // pitch * pitch
        return int(round(x / pitch)) * pitch

    def landing(self, x, bottom, vertical=False):
        """Metal1 of a pin on which the router's Via1 lands, centred on x with its lower edge at bottom.

        It is the via plus its Metal1 enclosures (V1.c on the sides, V1.c1 at the ends), with
        the ends along x unless vertical, drawn on the pin layer too.
        """
        half = self.rule("via1_size") // 2
        side = half + self.rule("metal1_via1_enclosure")
        cap = half + self.rule("metal1_via1_endcap")
        across, along = (side, 2 * cap) if vertical else (cap, 2 * side)
        box = self.box("Metal1", x - across, bottom, x + across, bottom + along)
        self.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
        return box

    def landing_height(self):
        """The short side of a Via1 landing: the via and V1.c on both sides."""
        return self.rule("via1_size") + 2 * self.rule("metal1_via1_enclosure")

    def min_area_width(self, height):
        """Width a Metal1 piece of this height needs for M1.d."""
        return self.snap(-(-self.area("metal1_area") // height) + self.grid)

    # wires

    def metal1(self, x1, y1, x2, y2, width=None):
        """A straight Metal1 wire between two points, square ends half a width past them."""
        half = (width or self.rule("metal1_width")) // 2
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{self.name}: Metal1 wire {x1},{y1} to {x2},{y2} is not straight")
        return self.box("Metal1", min(x1, x2) - half, min(y1, y2) - half,
                        max(x1, x2) + half, max(y1, y2) + half)

    def path(self, layer, points, width=None):
        """Manhattan wire through the points."""
        half = (width or self.rule(layer.lower() + "_width")) // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: {layer} segment {x1},{y1} to {x2},{y2} is not straight")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    # row frame

    def centred(self, used):
        """Left edge of `used` nm of devices centred in the fewest whole sites that hold them."""
        return self.snap((self.sites_for(used) * nm(self.template.site_width) - used) // 2)

    def sites_for(self, used):
        """Fewest sites that hold `used` nm of devices with half an Activ space at each side."""
        site = nm(self.template.site_width)
        return -(-(used + self.rule("activ_space")) // site)

    def frame(self, sites):
        """Boundary, rails, NWell and pSD of a row cell that is `sites` CoreSites wide."""
        width = sites * nm(self.template.site_width)
        height = self.height
        half_rail = self.row("rail_width") // 2
        self.width = width
        self.box("prBoundary", 0, 0, width, height)
        rail = self.template.row["rail_layer"]
        self.pin(rail, db.Box(0, -half_rail, width, half_rail), "VSS")
        self.pin(rail, db.Box(0, height - half_rail, width, height + half_rail), "VDD")
        side = self.row("nwell_beyond_side")
        self.box("NWell", -side, self.row("nwell_bottom"), width + side,
                 height + self.row("nwell_above_top"))
        side = self.row("psd_beyond_side")
        self.box("pSD", -side, self.row("psd_bottom"), width + side, self.row("psd_top"))
        reach = self.row("psd_rail_reach")
        self.box("pSD", -side, -reach, width + side, reach)
        return width, height

    def save(self, path):
        self.layout.write(str(path))


@dataclass
class Diffusion:
    """A source or drain region between gates of one strip."""
    net: str
    x: int
    left: int
    right: int
    bottom: int
    top: int
    contacts: list = field(default_factory=list)
    bar: db.Box = None


@dataclass
class Gate:
    device: str
    net: str
    x: int
    bottom: int
    top: int


def contact_column(canvas, x, bottom, top):
    """Contacts stacked at pitch in [bottom, top] (their outer edges), with a Metal1 bar."""
    size = canvas.rule("cont_size")
    pitch = size + canvas.rule("cont_space")
    span = top - bottom
    if span < size:
        raise ValueError(f"{canvas.name}: no room for a contact at x={x} ({span} nm)")
    count = (span - size) // pitch + 1
    used = size + (count - 1) * pitch
    first = canvas.snap(bottom + (span - used) // 2 + size // 2)
    centres = [first + i * pitch for i in range(count)]
    for y in centres:
        canvas.contact(x, y)
    cap = canvas.rule("metal1_cont_endcap")
    half = size // 2
    bar = canvas.box("Metal1", x - half, centres[0] - half - cap, x + half, centres[-1] + half + cap)
    return centres, bar


def strip(canvas, kind, x0, items, devices, window=None):
    """Draw one diffusion strip of series devices.

    items alternate diffusion and gate, starting and ending with diffusion:
    diffusion is (net, contacted) or (net, contacted, least width) and gate
    is (device, net). A contacted diffusion gets a column of contacts, an
    uncontacted one the poly space, unless a least width asks for more so
    that two strips keep their gates in line.
    window maps a net to the (bottom, top) span its contacts may use.
    NMOS strips stand on the template's nmos_floor, PMOS strips hang from pmos_ceiling.
    """
    size = canvas.rule("cont_size")
    to_poly = canvas.rule("activ_cont_poly_space")
    enclosure = canvas.rule("cont_activ_enclosure")
    poly = canvas.rule("poly_width")
    window = window or {}

    def span(width):
        if kind == "n":
            bottom = canvas.row("nmos_floor")
            return bottom, bottom + width
        top = canvas.row("pmos_ceiling")
        return top - width, top

    widths = [nm(devices[item[0]].w) for item in items[1::2]]
    step = canvas.rule("poly_activ_space")
    x = x0
    diffusions, gates = [], []
    for index, item in enumerate(items):
        if index % 2 == 0:
            net, contacted = item[0], item[1]
            left_width = widths[index // 2 - 1] if index > 0 else None
            right_width = widths[index // 2] if index // 2 < len(widths) else None
            neighbours = [w for w in (left_width, right_width) if w is not None]
            bottom, top = span(max(neighbours))
            first, last = index == 0, index == len(items) - 1
            if contacted:
                width = (enclosure if first else to_poly) + size + (enclosure if last else to_poly)
            else:
                if first or last:
                    raise ValueError(f"{canvas.name}: strip end {net} must be contacted")
                width = canvas.rule("poly_space")
            if len(item) > 2:
                width = max(width, item[2])
            region = Diffusion(net, 0, x, x + width, bottom, top)

            # Activ steps up to the wider neighbour only a Gat.d space away from the narrower gate
            narrow = span(min(neighbours))
            tall_left = x + step if left_width is not None and left_width < max(neighbours) else x
            tall_right = x + width - step if right_width is not None and right_width < max(neighbours) else x + width
            canvas.box("Activ", x, narrow[0], x + width, narrow[1])
            if tall_right - tall_left > 0:
                canvas.box("Activ", tall_left, bottom, tall_right, top)

            if first:
                region.x = x + enclosure + size // 2
            elif last:
                region.x = x + width - enclosure - size // 2
            else:
                region.x = x + canvas.snap(width // 2 - canvas.grid // 2)
            if contacted:
                low, high = window.get(net, (bottom, top))
                near = min(region.x - size // 2 - tall_left, tall_right - region.x - size // 2)
                if near < enclosure:
                    bottom, top = narrow
                low, high = max(low, bottom + enclosure), min(high, top - enclosure)
                region.contacts, region.bar = contact_column(canvas, region.x, low, high)
            diffusions.append(region)
            x += width
        else:
            device, net = item
            bottom, top = span(nm(devices[device].w))
            canvas.box("Activ", x, bottom, x + poly, top)
            gates.append(Gate(device, net, x + poly // 2, bottom, top))
            x += poly
    return diffusions, gates


def gate_poly(canvas, x, bottom, top, width=None):
    """A vertical GatPoly line centred on x."""
    half = (width or canvas.rule("poly_width")) // 2
    return canvas.box("GatPoly", x - half, bottom, x + half, top)


def to_rail(canvas, region, rail):
    """Extend a diffusion's contact bar into the VSS or VDD rail."""
    bar = region.bar
    if rail == "VSS":
        return canvas.box("Metal1", bar.left, 0, bar.right, bar.top)
    return canvas.box("Metal1", bar.left, bar.bottom, bar.right, canvas.height)


def contacted_width(canvas, end=False):
    """Diffusion width for one contact column, at a strip end or between gates."""
    size = canvas.rule("cont_size")
    to_poly = canvas.rule("activ_cont_poly_space")
    if end:
        return canvas.rule("cont_activ_enclosure") + size + to_poly
    return 2 * to_poly + size


def windows(canvas):
    """Contact spans for nets other than the rails: clear of the wide rails' Metal1."""
    clear = canvas.row("rail_width") // 2 + canvas.rule("metal1_wide_space") + canvas.rule("metal1_cont_endcap")
    return clear, canvas.height - clear
