"""atslice_tsdff_1: two DICE latches on one row, drawn on a grid of evenly spaced lines.

Lines alternate between diffusion (a contact column) and gate (a poly column). The
pitch is a Via1 landing plus a Metal1 space, so every line can take a via beside its
neighbour's. The A side of each latch lies left of its ring spacer and the C side right
of it, which keeps every sensitive pair apart. Ring nets that cross a spacer run in
poly or on Metal2, the rest on horizontal Metal2 tracks.
"""

from dataclasses import dataclass

import klayout.db as db

from atslice.geometry import Canvas, contact_column, nm

CELL = "atslice_tsdff_1"

# One entry per line, left to right. A diffusion line names its net, or "rails" for
# VSS under VDD; a gate line names its NMOS and PMOS; None leaves the line empty.
PLAN = (
    "CKN_A", ("MN_CKN_A", "MP_CKN_A"), "rails", ("MN_CKP_A", "MP_CKP_A"), "CKP_A", None,
    "A_S", ("MN_WA_S", "MP_WA_S"), "XA", ("MN_XA", "MP_XA"), "rails", ("MN_DPB", "MP_DPB"),
    "DPB", ("MN_WA_M", "MP_WA_M"), "A_M", ("MN_A_M", "MP_A_M"), "rails", ("MN_B_M", "MP_B_M"), "B_M",
    None, None, None, None, None,
    "D_M", ("MN_D_M", "MP_D_M"), "rails", ("MN_C_M", "MP_C_M"), "C_M", ("MN_WC_M", "MP_WC_M"),
    "DNB", ("MN_DNB", "MP_DNB"), "rails", ("MN_CKN_C", "MP_CKN_C"), "CKN_C", None,
    "CKP_C", ("MN_CKP_C", "MP_CKP_C"), "rails", ("MN_XC", "MP_XC"), "XC", ("MN_WC_S", "MP_WC_S"),
    "C_S", ("MN_C_S", "MP_C_S"), "rails", ("MN_D_S", "MP_D_S"), "D_S",
    None, None, None, None, None,
    "B_S", ("MN_B_S", "MP_B_S"), "rails", ("MN_A_S", "MP_A_S"), "A_S", None,
    "QN", ("MN_QN", "MP_QN"), "rails", ("MN_QI", "MP_QI"), "QI", None,
    "rails", ("MN_Q", "MP_Q"), "Q",
)

# the net on each gate, as drawn
GATES = {
    "MN_CKN_A": "CK", "MP_CKN_A": "CK", "MN_CKP_A": "CKN_A", "MP_CKP_A": "CKN_A",
    "MN_WA_S": "CKP_A", "MP_WA_S": "CKN_A", "MN_XA": "A_M", "MP_XA": "A_M",
    "MN_DPB": "DP", "MP_DPB": "DP", "MN_WA_M": "CKN_A", "MP_WA_M": "CKP_A",
    "MN_A_M": "B_M", "MP_A_M": "D_M", "MN_B_M": "C_M", "MP_B_M": "A_M",
    "MN_D_M": "A_M", "MP_D_M": "C_M", "MN_C_M": "D_M", "MP_C_M": "B_M",
    "MN_WC_M": "CKN_C", "MP_WC_M": "CKP_C", "MN_DNB": "DN", "MP_DNB": "DN",
    "MN_CKN_C": "CK", "MP_CKN_C": "CK", "MN_CKP_C": "CKN_C", "MP_CKP_C": "CKN_C",
    "MN_XC": "C_M", "MP_XC": "C_M", "MN_WC_S": "CKP_C", "MP_WC_S": "CKN_C",
    "MN_C_S": "D_S", "MP_C_S": "B_S", "MN_D_S": "A_S", "MP_D_S": "C_S",
    "MN_B_S": "C_S", "MP_B_S": "A_S", "MN_A_S": "B_S", "MP_A_S": "D_S",
    "MN_QN": "A_S", "MP_QN": "A_S", "MN_QI": "A_S", "MP_QI": "A_S", "MN_Q": "QI", "MP_Q": "QI",
}

# Where a gate is contacted, by row name (see Rows). Split gates list both devices,
# a shared gate lists its NMOS only. "bus" gates are reached by a poly bus instead.
CONTACTS = {
    "MN_CKN_A": "gap", "MN_CKP_A": "gap", "MN_XA": "gap", "MN_DPB": "gap",
    "MN_WA_S": "low", "MP_WA_S": "high", "MN_WA_M": "low", "MP_WA_M": "high",
    "MN_A_M": "strap_low", "MP_A_M": "bus", "MN_B_M": "cross", "MP_B_M": "strap_high",
    "MN_D_M": "cross", "MP_D_M": "strap_high", "MN_C_M": "strap_low", "MP_C_M": "bus",
    "MN_WC_M": "low", "MP_WC_M": "high", "MN_DNB": "gap", "MN_CKN_C": "gap", "MN_CKP_C": "gap",
    "MN_XC": "gap", "MN_WC_S": "low", "MP_WC_S": "high",
    "MN_C_S": "strap_low", "MP_C_S": "bus", "MN_D_S": "cross", "MP_D_S": "strap_high",
    "MN_B_S": "cross", "MP_B_S": "strap_high", "MN_A_S": "strap_low", "MP_A_S": "bus",
    "MN_QN": "low", "MN_QI": "low", "MN_Q": "gap",
}

# local Metal1: net, row, from line, to line
STRAPS = (
    ("B_M", "strap_low", 18, 15), ("A_M", "strap_high", 14, 17),
    ("D_M", "strap_low", 24, 27), ("C_M", "strap_high", 28, 25),
    ("C_S", "strap_high", 42, 45), ("D_S", "strap_low", 46, 43),
    ("B_S", "strap_low", 52, 55), ("A_S", "strap_high", 56, 53),
    ("QI", "gap", 62, 65),
)

# Poly buses across the ring spacers: gate line, contact line (in the spacer) and the
# node line that the contact is strapped to. The two buses of a spacer pass each
# other's contact, so they take different rows.
BUSES = (
    ("bus_low", 15, 23, 24), ("bus_high", 27, 19, 18),
    ("bus_low", 55, 47, 46), ("bus_high", 43, 51, 52),
)

# Metal2: net, track, lines with a via. Track 0 lies below the lowest via, so its
# ends step up to track 1 in Metal2. A line in two routes of one net is a dogleg.
ROUTES = (
    ("CK", 0, (1, 33)),
    ("CKN_A", 1, (3, 13)), ("CKN_A", 5, (0, 3, 7)),
    ("CKP_A", 2, (4, 7)), ("CKP_A", 4, (4, 13)),
    ("A_M", 6, (9, 14)), ("A_M", 3, (14, 25)),
    ("C_M", 4, (17, 28)), ("C_M", 3, (28, 39)),
    ("CKN_C", 2, (29, 34)), ("CKN_C", 5, (34, 37, 41)),
    ("CKP_C", 6, (29, 36)), ("CKP_C", 0, (36, 41)),
    ("C_S", 4, (42, 53)),
    ("A_S", 7, (6, 56)), ("A_S", 3, (45, 56)), ("A_S", 0, (56, 59, 61)),
)

# pins: the line, the track of the router's Via1 landing, and the side of the line it
# lies on (0: the router's track nearest the line)
PINS = {"DP": (11, 3, -1), "DN": (31, 4, 0), "CK": (1, 3, 1), "QN": (58, 5, 1), "Q": (66, 5, -1)}


@dataclass(frozen=True)
class Rows:
    """Heights (nm) of the gate contacts, straps, buses and Metal2 tracks."""
    strap_low: int
    strap_high: int
    cross: int
    bus_low: int
    bus_high: int
    tracks: tuple


def rows(canvas, devices):
    poly = canvas.rule("poly_width")
    pad = canvas.rule("cont_size") // 2 + canvas.rule("cont_poly_enclosure")
    m1_half = canvas.rule("metal1_width") // 2
    m1_space = canvas.rule("metal1_space")
    cap = canvas.rule("metal1_cont_endcap")
    enclosure = canvas.rule("cont_activ_enclosure")
    floor, ceiling = canvas.row("nmos_floor"), canvas.row("pmos_ceiling")

    # the ring's own rail bars bound the straps that cross its rail lines
    ring_n = nm(devices["MN_A_M"].w)
    ring_p = nm(devices["MP_A_M"].w)
    strap_low = floor + ring_n - enclosure + cap + m1_space + m1_half
    strap_high = ceiling - ring_p + enclosure - cap - m1_space - m1_half
    cross = strap_low + m1_half + m1_space + canvas.rule("cont_size") // 2 + cap
    bus_low = cross + pad + canvas.rule("poly_space") + poly // 2
    bus_high = bus_low + pad + canvas.rule("poly_space") + poly // 2
    if bus_high + poly // 2 + canvas.rule("poly_space") + pad > strap_high:
        raise ValueError(f"{CELL}: no room for two poly buses between the ring's contact rows")

    # Tracks go down from the highest via that keeps its landing clear of the VDD rail, as
    # far as a Metal2 space from the cell's edge. The lowest lies below every via.
    landing = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_endcap")
    top = canvas.height - canvas.row("rail_width") // 2 - m1_space - landing
    pitch = canvas.rule("metal2_width") + canvas.rule("metal2_space")
    lowest = canvas.rule("metal2_space") + canvas.rule("metal2_width") // 2
    tracks = tuple(reversed(range(top, lowest - 1, -pitch)))
    return Rows(canvas.snap(strap_low), canvas.snap(strap_high), canvas.snap(cross),
                canvas.snap(bus_low), canvas.snap(bus_high), tracks)


class Grid:
    """The cell's lines and what is drawn on them."""

    def __init__(self, canvas, devices):
        self.canvas = canvas
        self.devices = devices
        half_via = canvas.rule("via1_size") // 2
        self.pitch = 2 * (half_via + canvas.rule("metal1_via1_enclosure")) + canvas.rule("metal1_space")
        self.reach = canvas.rule("cont_size") // 2 + canvas.rule("cont_activ_enclosure")
        margin = self.reach + canvas.rule("activ_space") // 2

        # Lines stand on whole pitches from the cell's left edge, so a line's place against the
        # router's tracks, and with it each pin's landing, depends on its index alone.
        self.origin = -(-margin // self.pitch) * self.pitch
        used = self.origin + (len(PLAN) - 1) * self.pitch + margin
        self.sites = canvas.sites_for(used - canvas.rule("activ_space"))
        self.floor = canvas.row("nmos_floor")
        self.ceiling = canvas.row("pmos_ceiling")
        self.rows = rows(canvas, devices)

    def x(self, line):
        return self.origin + line * self.pitch

    def device(self, line, band):
        entry = PLAN[line] if 0 <= line < len(PLAN) else None
        if not isinstance(entry, tuple):
            return None
        return entry[0 if band == "n" else 1]

    def width(self, name):
        return nm(self.devices[name].w)

    def band_top(self, line, band):
        """Activ height at a diffusion line: the widest device beside it."""
        widths = [self.width(name) for name in (self.device(line - 1, band), self.device(line + 1, band)) if name]
        return max(widths) if widths else None

    def pad_height(self, name, where):
        """Centre of a gate's contact, by row name."""
        canvas = self.canvas
        offset = canvas.rule("poly_cont_activ_space") + canvas.rule("cont_size") // 2
        if where == "low":
            return self.floor + self.width(name) + offset
        if where == "high":
            return self.ceiling - self.width(name) - offset
        if where == "gap":
            pmos = "MP" + name[2:]
            low = self.floor + self.width(name) + offset
            high = self.ceiling - self.width(pmos) - offset
            return canvas.snap((low + high) // 2)
        return getattr(self.rows, where)


def draw_activ(canvas, grid):
    for line, entry in enumerate(PLAN):
        if not isinstance(entry, tuple):
            continue
        left, right = grid.x(line - 1) - grid.reach, grid.x(line + 1) + grid.reach
        for band, name in zip("np", entry):
            width = grid.width(name)
            if band == "n":
                canvas.box("Activ", left, grid.floor, right, grid.floor + width)
            else:
                canvas.box("Activ", left, grid.ceiling - width, right, grid.ceiling)


def draw_diffusion(canvas, grid):
    """Contact columns and their bars; rails reach the rails, node lines join N to P."""
    enclosure = canvas.rule("cont_activ_enclosure")
    bars = {}
    for line, entry in enumerate(PLAN):
        if not isinstance(entry, str):
            continue
        x = grid.x(line)
        found = {}
        for band in "np":
            top = grid.band_top(line, band)
            if top is None:
                raise ValueError(f"{CELL}: diffusion line {line} ({entry}) has no device in band {band}")
            if band == "n":
                found[band] = contact_column(canvas, x, grid.floor + enclosure, grid.floor + top - enclosure)[1]
            else:
                found[band] = contact_column(canvas, x, grid.ceiling - top + enclosure, grid.ceiling - enclosure)[1]
        n_bar, p_bar = found["n"], found["p"]
        if entry == "rails":
            canvas.box("Metal1", n_bar.left, 0, n_bar.right, n_bar.top)
            canvas.box("Metal1", p_bar.left, p_bar.bottom, p_bar.right, canvas.height)
        else:
            bars[line] = canvas.box("Metal1", n_bar.left, n_bar.bottom, p_bar.right, p_bar.top)
    return bars


def draw_gates(canvas, grid):
    """Poly columns with their contacts; returns {(line, band): pad Metal1} and the bus gates."""
    endcap = canvas.rule("poly_endcap")
    pad = canvas.rule("cont_size") // 2 + canvas.rule("cont_poly_enclosure")
    bottom, top = grid.floor - endcap, grid.ceiling + endcap
    pads, bus_gates = {}, {}
    for line, entry in enumerate(PLAN):
        if not isinstance(entry, tuple):
            continue
        x = grid.x(line)
        nmos, pmos = entry
        if GATES[nmos] != GATES[pmos] and nmos in CONTACTS and pmos not in CONTACTS:
            raise ValueError(f"{CELL}: {pmos} has no contact of its own")
        shared = GATES[nmos] == GATES[pmos] and pmos not in CONTACTS
        for band, name in (("n", nmos), ("p", pmos)):
            if shared and band == "p":
                continue
            half = nm(grid.devices[name].l) // 2
            where = CONTACTS[name]
            if where == "bus":
                y = grid.rows.bus_high if any(b[1] == line and b[0] == "bus_high" for b in BUSES) else grid.rows.bus_low
                bus_gates[line] = y
                canvas.box("GatPoly", x - half, y - canvas.rule("poly_width") // 2, x + half, top)
                continue
            y = grid.pad_height(name, where)
            if shared:
                canvas.box("GatPoly", x - half, bottom, x + half, top)
            elif band == "n":
                canvas.box("GatPoly", x - half, bottom, x + half, y + pad)
            else:
                canvas.box("GatPoly", x - half, y - pad, x + half, top)
            pads[(line, band)] = canvas.poly_contact(x, y, vertical=True)
            if shared:
                pads[(line, "p")] = pads[(line, "n")]
    return pads, bus_gates


def draw_buses(canvas, grid, bus_gates):
    half = canvas.rule("poly_width") // 2
    for row, gate, contact, node in BUSES:
        y = getattr(grid.rows, row)
        if bus_gates.get(gate) != y:
            raise ValueError(f"{CELL}: bus at line {gate} does not meet its gate")
        x_gate, x_contact = grid.x(gate), grid.x(contact)
        canvas.box("GatPoly", min(x_gate, x_contact) - half, y - half, max(x_gate, x_contact) + half, y + half)
        canvas.poly_contact(x_contact, y, vertical=True)
        canvas.metal1(x_contact, y, grid.x(node), y)


def draw_straps(canvas, grid):
    for net, row, start, end in STRAPS:
        if row == "gap":
            y = grid.pad_height(PLAN[end][0], "gap")
        else:
            y = getattr(grid.rows, row)
        canvas.metal1(grid.x(start), y, grid.x(end), y)


def terminal(grid, bars, pads, net, line):
    """The Metal1 of a net that a via on this line grows from."""
    entry = PLAN[line]
    if isinstance(entry, str):
        if entry != net:
            raise ValueError(f"{CELL}: route of {net} has a via on line {line}, which holds {entry}")
        return bars[line]
    for band in "np":
        name = entry[0 if band == "n" else 1]
        if GATES[name] == net and (line, band) in pads:
            return pads[(line, band)]
    raise ValueError(f"{CELL}: route of {net} has a via on line {line}, whose gates are not {net}")


def draw_routes(canvas, grid, bars, pads):
    """Metal2 tracks with their vias; returns each line's Metal1 span of a net {(line, net): [low, high]}."""
    tracks = grid.rows.tracks
    half_via = canvas.rule("via1_size") // 2
    landing_half = half_via + canvas.rule("metal1_via1_endcap")
    m2_half = canvas.rule("metal2_width") // 2
    m2_cap = half_via + canvas.rule("metal2_via1_endcap")
    spans = {}
    for net, track, lines in ROUTES:
        for line in lines:
            x, y = grid.x(line), tracks[max(track, 1)]
            base = terminal(grid, bars, pads, net, line)
            span = spans.setdefault((line, net), [base.bottom, base.top])
            span[0], span[1] = min(span[0], y - landing_half), max(span[1], y + landing_half)
            canvas.box("Via1", x - half_via, y - half_via, x + half_via, y + half_via)
            canvas.box("Metal2", x - m2_cap, y - m2_half, x + m2_cap, y + m2_half)
            if track == 0:
                canvas.box("Metal2", x - m2_half, tracks[0] - m2_half, x + m2_half, y + m2_half)
        y = tracks[track]
        canvas.box("Metal2", grid.x(min(lines)) - m2_cap, y - m2_half, grid.x(max(lines)) + m2_cap, y + m2_half)
    return spans


def draw_columns(canvas, grid, spans):
    """Each net's Metal1 on a line as one landing-wide piece, long enough for M1.d."""
    side = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_enclosure")
    least = -(-canvas.area("metal1_area") // (2 * side))
    for (line, net), (low, high) in sorted(spans.items()):
        short = least - (high - low)
        if short > 0:
            entry = PLAN[line]
            # a split gate grows away from the other band's contact
            if isinstance(entry, tuple) and GATES[entry[0]] != GATES[entry[1]]:
                if GATES[entry[0]] == net:
                    low -= short
                else:
                    high += short
            else:
                low, high = low - short // 2, high + short - short // 2
        spans[(line, net)] = [canvas.snap(low), canvas.snap(high)]
        x = grid.x(line)
        canvas.box("Metal1", x - side, canvas.snap(low), x + side, canvas.snap(high))


def draw_pins(canvas, grid, bars, pads, spans):
    """Labels, and for each pin a Via1 landing on one of the router's Metal2 tracks.

    A landing off the pin's line is joined to it by a short Metal1 reach.
    """
    site = nm(canvas.template.site_width)
    side = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_enclosure")
    cap = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_endcap")
    pins = []
    for net, (line, track_index, direction) in PINS.items():
        base = terminal(grid, bars, pads, net, line)
        x, y = grid.x(line), grid.rows.tracks[track_index]
        if direction == 0:
            track = (x + site // 2) // site * site
        else:
            track = (x // site + (direction > 0 and x % site != 0)) * site
        span = spans.setdefault((line, net), [base.bottom, base.top])
        span[0], span[1] = min(span[0], y - cap), max(span[1], y + cap)
        landing = db.Box(track - side, y - cap, track + side, y + cap)
        reach = db.Box(min(landing.left, x - side), landing.bottom, max(landing.right, x + side), landing.top)
        canvas.box("Metal1", reach.left, reach.bottom, reach.right, reach.top)
        pins.append((net, line, reach, track, y))
    return pins


def mark_pins(canvas, grid, spans, pins):
    side = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_enclosure")
    for net, line, reach, track, y in pins:
        low, high = spans[(line, net)]
        x = grid.x(line)
        for box in (db.Box(x - side, low, x + side, high), reach):
            canvas.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
        canvas.label("Metal1", track, y, net)


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    grid = Grid(canvas, devices)
    canvas.frame(grid.sites)
    draw_activ(canvas, grid)
    bars = draw_diffusion(canvas, grid)
    pads, bus_gates = draw_gates(canvas, grid)
    draw_buses(canvas, grid, bus_gates)
    draw_straps(canvas, grid)
    spans = draw_routes(canvas, grid, bars, pads)
    pins = draw_pins(canvas, grid, bars, pads, spans)
    draw_columns(canvas, grid, spans)
    mark_pins(canvas, grid, spans, pins)
    return canvas
