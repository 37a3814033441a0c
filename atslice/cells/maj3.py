"""atslice_maj3_1: X = maj(A, B, C), columns INV C A A B B C with A and B bridged in poly."""

from types import SimpleNamespace

from atslice.geometry import OPEN, Canvas, contacted_width, gate_poly, nm, strip, to_rail, windows

DEVICES = ("MN_CA1", "MN_CA2", "MN_AB1", "MN_AB2", "MN_BC1", "MN_BC2", "MN_X",
           "MP_CA1", "MP_CA2", "MP_AB1", "MP_AB2", "MP_BC1", "MP_BC2", "MP_X")


def widths(canvas):
    """Diffusion widths shared by both strips, left to right.

    The inverter's input pad is pushed right, clear of the X bar, so the VSS
    diffusion beside it is wider. The diffusions next to C leave room for
    C's pads, centred on their columns.
    """
    poly = canvas.rule("poly_width")
    half = canvas.rule("cont_size") // 2
    pad = half + canvas.rule("cont_poly_enclosure")
    poly_space = canvas.rule("poly_space")
    end = contacted_width(canvas, end=True)
    middle = contacted_width(canvas)
    pad_left_gap = x_bar_right(canvas) + canvas.rule("metal1_space") + half - (end + poly // 2)
    beside_pad = pad + poly_space - poly // 2
    inverter_vss = max(middle, pad_left_gap + 2 * pad + poly_space - poly)
    return [end, inverter_vss, beside_pad, middle, poly_space, middle, beside_pad, end]


def x_bar_right(canvas):
    """Right edge of the X bar from the left Activ edge."""
    return contacted_width(canvas, end=True) - canvas.rule("activ_cont_poly_space") + canvas.rule("cont_size") // 2


def span(canvas):
    """Width from the left Activ edge to the right one."""
    return sum(widths(canvas)) + 7 * canvas.rule("poly_width")


def origin(canvas):
    """Left Activ edge of the gate in a cell of its own, centred in whole sites."""
    return canvas.centred(span(canvas))


def place(canvas, x0, devices, names=None):
    """Draw the gate with its left Activ edge at x0, without pins.

    names renames nets and devices of this cell to the caller's.
    """
    def name(key):
        return (names or {}).get(key, key)

    low, high = windows(canvas)
    poly = canvas.rule("poly_width")
    half = canvas.rule("cont_size") // 2
    pad = half + canvas.rule("cont_poly_enclosure")
    m1_half = canvas.rule("metal1_width") // 2
    m1_space = canvas.rule("metal1_space")
    pitch = canvas.rule("metal1_width") + m1_space
    cap = canvas.rule("metal1_cont_endcap")
    columns, x = [], x0
    sizes = widths(canvas)
    for width in sizes[:-1]:
        x += width
        columns.append(x + poly // 2)
        x += poly

    # gap tracks, from the NMOS up: XB strap, C, A and B pads, PMOS XB strap
    nmos_top = canvas.row("nmos_floor") + max(nm(devices[name(key)].w) for key in DEVICES if key.startswith("MN"))
    track_xn = nmos_top + canvas.rule("poly_cont_activ_space") + half
    track_c = track_xn + pitch
    track_ab = track_c + pitch
    # the PMOS strap stands a little higher, so the A and B pads below it can hold a Via1
    track_xp = track_ab + pitch + canvas.landing_height() - canvas.rule("metal1_width")
    below_strap = track_xn - m1_half - m1_space - cap
    above_strap = track_xp + m1_half + m1_space + cap

    x_net, xb = name("X"), name("XB")
    n_window = {"VSS": (-OPEN, below_strap), x_net: (low, below_strap), xb: (low, below_strap)}
    p_window = {"VDD": (above_strap, OPEN), x_net: (above_strap, high), xb: (above_strap, high)}
    series = []
    for kind, rail, inner in (("n", "VSS", ("N3", "N1", "N2")), ("p", "VDD", ("P3", "P1", "P2"))):
        prefix = "MN" if kind == "n" else "MP"
        regions, _ = strip(canvas, kind, x0, [
            (x_net, True), (name(f"{prefix}_X"), xb), (rail, True, sizes[1]),
            (name(f"{prefix}_CA1"), name("C")), (name(inner[0]), False, sizes[2]), (name(f"{prefix}_CA2"), name("A")),
            (xb, True), (name(f"{prefix}_AB1"), name("A")), (name(inner[1]), False), (name(f"{prefix}_AB2"), name("B")),
            (rail, True), (name(f"{prefix}_BC1"), name("B")), (name(inner[2]), False, sizes[6]),
            (name(f"{prefix}_BC2"), name("C")), (xb, True)], devices, n_window if kind == "n" else p_window)
        series.append(regions)
        for index in (1, 5):
            to_rail(canvas, regions[index], rail)
    nmos, pmos = series

    # gate columns
    endcap = canvas.rule("poly_endcap")
    for x in columns:
        gate_poly(canvas, x, canvas.row("nmos_floor") - endcap, canvas.row("pmos_ceiling") + endcap)

    # X: one bar from NMOS to PMOS drain
    x_n, x_p = nmos[0], pmos[0]
    x_bar = canvas.box("Metal1", x_n.bar.left, x_n.bar.bottom, x_n.bar.right, x_p.bar.top)

    # XB: inverter gate, straps over both series networks, Metal2 jumper at the right end
    inverter_pad = x0 + x_bar_right(canvas) + m1_space + half
    inverter_metal = canvas.poly_contact(columns[0], track_xn, pad_x=inverter_pad, vertical=True)
    canvas.metal1(inverter_pad, track_xn, nmos[7].x, track_xn)
    canvas.metal1(pmos[3].x, track_xp, pmos[7].x, track_xp)
    for region in (nmos[3], nmos[7]):
        canvas.box("Metal1", region.bar.left, region.bar.bottom, region.bar.right, track_xn)
    for region in (pmos[3], pmos[7]):
        canvas.box("Metal1", region.bar.left, track_xp, region.bar.right, region.bar.top)
    via_half = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_endcap")
    y_low = track_xn - m1_half - via_half
    y_high = track_xp + m1_half + via_half
    canvas.via1(nmos[7].x, y_low)
    canvas.via1(pmos[7].x, y_high)
    canvas.path("Metal2", [(nmos[7].x, y_low), (nmos[7].x, y_high)])

    # C: pads on the outer C columns, joined on one track
    for column in (columns[1], columns[6]):
        canvas.poly_contact(column, track_c)
    c_track = canvas.metal1(columns[1], track_c, columns[6], track_c)

    # A and B: each pair of gates bridged in poly, one pad between them
    landing = canvas.min_area_width(canvas.rule("cont_size"))
    pads = {}
    for pair, net in (((columns[2], columns[3]), "A"), ((columns[4], columns[5]), "B")):
        canvas.box("GatPoly", pair[0] - poly // 2, track_ab - pad, pair[1] + poly // 2, track_ab + pad)
        centre = (pair[0] + pair[1]) // 2
        pads[net] = canvas.poly_contact(centre, track_ab, landing_width=landing)

    return SimpleNamespace(
        columns=columns, nmos=nmos, pmos=pmos, right=x0 + span(canvas), x_bar=x_bar,
        inverter_metal=inverter_metal, c_track=c_track, pads=pads,
        tracks=SimpleNamespace(xn=track_xn, c=track_c, ab=track_ab, xp=track_xp),
        jumper=(nmos[7].x, y_low, y_high))


def landings(canvas, part):
    """Via1 landings for C and X, on the tracks left of C's first pad and right of the
    X bar, standing clear of the inverter's input pad."""
    above_inverter = part.inverter_metal.top + canvas.rule("metal1_space")
    c_track, bar = part.c_track, part.x_bar
    c_landing = canvas.landing(canvas.track(part.columns[1], "down"), above_inverter)
    # carried a Metal1 width over the track's end, so the step between them stays M1.a wide
    shoulder = c_track.left + canvas.rule("metal1_width")
    if c_landing.right < shoulder:
        canvas.box("Metal1", c_landing.right, c_landing.bottom, shoulder, c_landing.top)
        canvas.box("Metal1.pin", c_landing.right, c_landing.bottom, shoulder, c_landing.top)
    x_landing = canvas.landing(canvas.track(bar.right, "up"), above_inverter, vertical=True)
    canvas.box("Metal1", bar.right, x_landing.bottom, x_landing.left, x_landing.top)
    canvas.box("Metal1.pin", bar.right, x_landing.bottom, x_landing.left, x_landing.top)
    return c_landing, x_landing


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    canvas.frame(canvas.sites_for(span(canvas)))
    part = place(canvas, origin(canvas), devices)
    tracks, bar = part.tracks, part.x_bar

    # X and C
    canvas.box("Metal1.pin", bar.left, bar.bottom, bar.right, bar.top)
    canvas.label("Metal1", part.nmos[0].x, (tracks.c + tracks.ab) // 2, "X")
    canvas.label("Metal1", part.columns[1], tracks.c, "C")
    landings(canvas, part)

    # A and B
    for net, metal in part.pads.items():
        canvas.box("Metal1.pin", metal.left, metal.bottom, metal.right, metal.top)
        centre = metal.center().x
        canvas.landing(canvas.track(centre), metal.bottom)
        canvas.label("Metal1", centre, tracks.ab, net)
    return canvas
