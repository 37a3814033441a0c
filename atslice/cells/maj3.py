"""atslice_maj3_1: X = maj(A, B, C), columns INV C A A B B C with A and B bridged in poly."""

from atslice.geometry import OPEN, Canvas, contacted_width, gate_poly, nm, strip, to_rail, windows


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    low, high = windows(canvas)
    poly = canvas.rule("poly_width")
    half = canvas.rule("cont_size") // 2
    pad = half + canvas.rule("cont_poly_enclosure")
    m1_half = canvas.rule("metal1_width") // 2
    m1_space = canvas.rule("metal1_space")
    poly_space = canvas.rule("poly_space")
    pitch = canvas.rule("metal1_width") + m1_space
    cap = canvas.rule("metal1_cont_endcap")
    end = contacted_width(canvas, end=True)
    middle = contacted_width(canvas)

    # The inverter's input pad is pushed right, clear of the X bar, so the VSS
    # diffusion beside it is wider. The diffusions next to C leave room for
    # C's pads, centred on their columns.
    x_bar_right = end - canvas.rule("activ_cont_poly_space") + half
    pad_left_gap = x_bar_right + m1_space + half - (end + poly // 2)
    beside_pad = pad + poly_space - poly // 2
    inverter_vss = max(middle, pad_left_gap + 2 * pad + poly_space - poly)
    widths = [end, inverter_vss, beside_pad, middle, poly_space, middle, beside_pad, end]
    used = sum(widths) + 7 * poly
    canvas.frame(canvas.sites_for(used))
    x0 = canvas.snap((canvas.width - used) // 2)
    columns, x = [], x0
    for width in widths[:-1]:
        x += width
        columns.append(x + poly // 2)
        x += poly

    # gap tracks, from the NMOS up: XB strap, C, A and B pads, PMOS XB strap
    nmos_top = canvas.row("nmos_floor") + max(nm(d.w) for key, d in devices.items() if key.startswith("MN"))
    track_xn = nmos_top + canvas.rule("poly_cont_activ_space") + half
    track_c = track_xn + pitch
    track_ab = track_c + pitch
    # the PMOS strap stands a little higher, so the A and B pads below it can hold a Via1
    track_xp = track_ab + pitch + canvas.landing_height() - canvas.rule("metal1_width")
    below_strap = track_xn - m1_half - m1_space - cap
    above_strap = track_xp + m1_half + m1_space + cap

    n_window = {"VSS": (-OPEN, below_strap), "X": (low, below_strap), "XB": (low, below_strap)}
    p_window = {"VDD": (above_strap, OPEN), "X": (above_strap, high), "XB": (above_strap, high)}
    series = []
    for kind, rail, inner in (("n", "VSS", ("N3", "N1", "N2")), ("p", "VDD", ("P3", "P1", "P2"))):
        prefix = "MN" if kind == "n" else "MP"
        regions, _ = strip(canvas, kind, x0, [
            ("X", True), (f"{prefix}_X", "XB"), (rail, True, widths[1]),
            (f"{prefix}_CA1", "C"), (inner[0], False, widths[2]), (f"{prefix}_CA2", "A"),
            ("XB", True), (f"{prefix}_AB1", "A"), (inner[1], False), (f"{prefix}_AB2", "B"),
            (rail, True), (f"{prefix}_BC1", "B"), (inner[2], False, widths[6]),
            (f"{prefix}_BC2", "C"), ("XB", True)], devices, n_window if kind == "n" else p_window)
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
    bar = canvas.box("Metal1", x_n.bar.left, x_n.bar.bottom, x_n.bar.right, x_p.bar.top)
    canvas.box("Metal1.pin", bar.left, bar.bottom, bar.right, bar.top)
    canvas.label("Metal1", x_n.x, (track_c + track_ab) // 2, "X")

    # XB: inverter gate, straps over both series networks, Metal2 jumper at the right end
    inverter_pad = x0 + x_bar_right + m1_space + half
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
    canvas.label("Metal1", columns[1], track_c, "C")
    # Via1 landings for C and X, on the tracks left of C's first pad and right of the
    # X bar, standing clear of the inverter's input pad
    above_inverter = inverter_metal.top + m1_space
    c_landing = canvas.landing(canvas.track(columns[1], "down"), above_inverter)
    # carried a Metal1 width over the track's end, so the step between them stays M1.a wide
    shoulder = c_track.left + canvas.rule("metal1_width")
    if c_landing.right < shoulder:
        canvas.box("Metal1", c_landing.right, c_landing.bottom, shoulder, c_landing.top)
        canvas.box("Metal1.pin", c_landing.right, c_landing.bottom, shoulder, c_landing.top)
    x_landing = canvas.landing(canvas.track(bar.right, "up"), above_inverter, vertical=True)
    canvas.box("Metal1", bar.right, x_landing.bottom, x_landing.left, x_landing.top)
    canvas.box("Metal1.pin", bar.right, x_landing.bottom, x_landing.left, x_landing.top)

    # A and B: each pair of gates bridged in poly, one pad between them
    landing = canvas.min_area_width(canvas.rule("cont_size"))
    for pair, net in (((columns[2], columns[3]), "A"), ((columns[4], columns[5]), "B")):
        canvas.box("GatPoly", pair[0] - poly // 2, track_ab - pad, pair[1] + poly // 2, track_ab + pad)
        centre = (pair[0] + pair[1]) // 2
        metal = canvas.poly_contact(centre, track_ab, landing_width=landing)
        canvas.box("Metal1.pin", metal.left, metal.bottom, metal.right, metal.top)
        canvas.landing(canvas.track(centre), metal.bottom)
        canvas.label("Metal1", centre, track_ab, net)
    return canvas
