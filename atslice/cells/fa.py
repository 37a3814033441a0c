"""atslice_fa_1: S = A ^ B ^ CI and CO = maj(A, B, CI), drawn as XOR2 | MAJ3 | sum gate."""

from types import SimpleNamespace

from atslice.cells import maj3, xor2
from atslice.geometry import OPEN, Canvas, contacted_width, gate_poly, nm, strip, to_rail, windows

XOR_NAMES = {"X": "P", "PN": "PA"}
CARRY_NAMES = {"C": "CI", "XB": "COB", "X": "CO", "N1": "N4", "N2": "N5", "P1": "P4", "P2": "P5",
               "MN_X": "MN_CO", "MP_X": "MP_CO"}
SUM_NMOS = ("MN_CB", "MN_PB", "MN_S1", "MN_S2", "MN_S3", "MN_S4", "MN_S")


def via_column(canvas, x, y):
    """Metal1 as wide as a Via1's landing, centred on it and long enough for M1.d."""
    side = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_enclosure")
    length = canvas.min_area_width(2 * side)
    bottom = canvas.snap(y - length // 2)
    return canvas.box("Metal1", x - side, bottom, x + side, bottom + length)


def sum_span(canvas):
    """Width of the sum gate: the CI inverter, the AOI22, then the PB and S inverters."""
    poly = canvas.rule("poly_width")
    end = contacted_width(canvas, end=True)
    middle = contacted_width(canvas)
    space = canvas.rule("activ_space")
    return (2 * end + poly) + space + (2 * end + 3 * middle + 4 * poly) + space + (2 * end + middle + 2 * poly)


def place_sum(canvas, x0, devices):
    """The sum gate from its left Activ edge, with P, CI and SB pads in the gap.

    Columns: CI (CI inverter), CI PB CIB P (AOI22), P (PB inverter), SB (S inverter).
    """
    low, high = windows(canvas)
    poly = canvas.rule("poly_width")
    half = canvas.rule("cont_size") // 2
    m1_half = canvas.rule("metal1_width") // 2
    m1_space = canvas.rule("metal1_space")
    pitch = canvas.rule("metal1_width") + m1_space
    cap = canvas.rule("metal1_cont_endcap")
    end = contacted_width(canvas, end=True)
    space = canvas.rule("activ_space")
    via_half = canvas.rule("via1_size") // 2
    via_side = via_half + canvas.rule("metal1_via1_enclosure")
    via_cap = via_half + canvas.rule("metal1_via1_endcap")

    # Only two gap tracks, PB's and above it the one that CI, CIB, P and SB share, with the
    # PS strap over them. With no third track a wider PMOS never meets a poly contact.
    nmos_top = canvas.row("nmos_floor") + max(nm(devices[key].w) for key in SUM_NMOS)
    track_pb = nmos_top + canvas.rule("poly_cont_activ_space") + half
    track_in = track_pb + pitch
    p_top = track_in - m1_half + 2 * via_side
    strap_bottom = p_top + m1_space
    strap_top = strap_bottom + canvas.rule("metal1_width")
    above_strap = strap_top + m1_space + cap
    below_pb = track_pb - m1_half - m1_space - cap

    # strips: CI inverter | AOI22 | PB and S inverters, with the same breaks in NMOS and PMOS
    middle = contacted_width(canvas)
    aoi_x = x0 + 2 * end + poly + space
    pair_x = aoi_x + 2 * end + 3 * middle + 4 * poly + space
    n_window = {"VSS": (-OPEN, below_pb), "SB": (low, below_pb),
                "CIB": (low, OPEN), "PB": (low, OPEN), "S": (low, OPEN)}
    p_window = {"VDD": (above_strap, OPEN), "PS": (strap_bottom + cap, high), "SB": (above_strap, high),
                "CIB": (-OPEN, high), "PB": (-OPEN, high), "S": (-OPEN, high)}
    n_left, n_gates = strip(canvas, "n", x0, [("VSS", True), ("MN_CB", "CI"), ("CIB", True)], devices, n_window)
    p_left, _ = strip(canvas, "p", x0, [("VDD", True), ("MP_CB", "CI"), ("CIB", True)], devices, p_window)
    n_aoi, aoi_gates = strip(canvas, "n", aoi_x, [
        ("VSS", True), ("MN_S4", "CI"), ("N2", False, middle), ("MN_S3", "PB"),
        ("SB", True), ("MN_S1", "CIB"), ("N1", False, middle), ("MN_S2", "P"),
        ("VSS", True)], devices, n_window)
    p_aoi, _ = strip(canvas, "p", aoi_x, [
        ("PS", True), ("MP_S4", "CI"), ("VDD", True), ("MP_S3", "PB"), ("PS", True), ("MP_S2", "CIB"),
        ("SB", True), ("MP_S1", "P"), ("PS", True)], devices, p_window)
    n_right, right_gates = strip(canvas, "n", pair_x, [
        ("PB", True), ("MN_PB", "P"), ("VSS", True), ("MN_S", "SB"), ("S", True)], devices, n_window)
    p_right, _ = strip(canvas, "p", pair_x, [
        ("PB", True), ("MP_PB", "P"), ("VDD", True), ("MP_S", "SB"), ("S", True)], devices, p_window)
    columns = [gate.x for gate in n_gates + aoi_gates + right_gates]

    # rails
    for region in (n_left[0], n_aoi[0], n_aoi[4], n_right[1]):
        to_rail(canvas, region, "VSS")
    for region in (p_left[0], p_aoi[1], p_right[1]):
        to_rail(canvas, region, "VDD")

    # gate columns
    endcap = canvas.rule("poly_endcap")
    for x in columns:
        gate_poly(canvas, x, canvas.row("nmos_floor") - endcap, canvas.row("pmos_ceiling") + endcap)

    # inverter outputs: one bar from NMOS to PMOS drain
    walls = {}
    for net, n_region, p_region in (("CIB", n_left[1], p_left[1]), ("PB", n_right[0], p_right[0]),
                                    ("S", n_right[2], p_right[2])):
        walls[net] = canvas.box("Metal1", n_region.bar.left, n_region.bar.bottom,
                                n_region.bar.right, p_region.bar.top)

    # PS strap under the PMOS contacts, each PS bar carried down to it
    ps = (p_aoi[0], p_aoi[2], p_aoi[4])
    canvas.box("Metal1", ps[0].x - half, strap_bottom, ps[-1].x + half, strap_top)
    for region in ps:
        canvas.box("Metal1", region.bar.left, strap_bottom, region.bar.right, region.bar.top)

    # CI: pad left of the CI inverter, clear of the CIB bar, bridged in poly to the AOI's CI gate
    pad = half + canvas.rule("cont_poly_enclosure")
    ci_x = walls["CIB"].left - m1_space - half
    ci_metal = canvas.poly_contact(columns[0], track_in, pad_x=ci_x, vertical=True)
    canvas.box("GatPoly", columns[0] - poly // 2, track_in - pad, columns[1] + poly // 2, track_in + pad)

    # CIB and PB: straps from the inverter bars to the AOI's gates
    canvas.poly_contact(columns[3], track_in)
    canvas.metal1(walls["CIB"].center().x, track_in, columns[3], track_in)
    canvas.poly_contact(columns[2], track_pb)
    canvas.metal1(columns[2], track_pb, walls["PB"].center().x, track_pb)

    # P: one pad between the AOI's P gate and the PB inverter, bridged in poly to both.
    # Its Via1 stands on the pad, clear of the PB strap below, and the pad runs on to the
    # left far enough for M1.d.
    p_x = walls["PB"].left - m1_space - via_cap
    canvas.box("GatPoly", columns[4] - poly // 2, track_in - pad, columns[5] + poly // 2, track_in + pad)
    canvas.poly_contact(columns[4], track_in, pad_x=p_x)
    p_y = p_top - via_side
    canvas.via1(p_x, p_y, metal1_endcap_vertical=False)
    canvas.box("Metal1", p_x + via_cap - canvas.min_area_width(2 * via_side), p_top - 2 * via_side, p_x + via_cap, p_top)

    # SB: pad pushed left of the S inverter's gate, clear of the S bar, and a Metal2 jumper
    # from both drains that passes under the P pad
    sb_x = walls["S"].left - m1_space - via_side
    canvas.poly_contact(columns[6], track_in, pad_x=sb_x, vertical=True)
    canvas.via1(sb_x, track_in)
    sb_column = via_column(canvas, sb_x, track_in)
    sb_n, sb_p = n_aoi[2], p_aoi[3]
    y_n = min(sum(sb_n.contacts) // len(sb_n.contacts), below_pb + cap - via_side)
    length = canvas.min_area_width(2 * via_side)
    canvas.via1(sb_n.x, y_n, metal1_endcap_vertical=False)
    start = canvas.snap(sb_n.x - length // 2)
    canvas.box("Metal1", start, y_n - via_side, start + length, y_n + via_side)
    y_p = sb_p.bar.bottom + via_cap
    canvas.via1(sb_p.x, y_p)
    canvas.box("Metal1", sb_p.x - via_side, sb_p.bar.bottom, sb_p.x + via_side, sb_p.bar.bottom + length)
    canvas.path("Metal2", [(sb_p.x, y_p), (sb_p.x, y_n)])
    canvas.path("Metal2", [(sb_n.x, y_n), (sb_x, y_n), (sb_x, track_in)])

    return SimpleNamespace(
        columns=columns, right=x0 + sum_span(canvas), walls=walls, ci_metal=ci_metal,
        p_via=(p_x, p_y), sb_column=sb_column, tracks=SimpleNamespace(pb=track_pb, ci=track_in))


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    site = nm(template.site_width)
    space = canvas.rule("activ_space")
    m1_space = canvas.rule("metal1_space")
    m1_half = canvas.rule("metal1_width") // 2
    m2_space = canvas.rule("metal2_space")
    m2_half = canvas.rule("metal2_width") // 2
    via_half = canvas.rule("via1_size") // 2
    via_side = via_half + canvas.rule("metal1_via1_enclosure")
    via_cap = via_half + canvas.rule("metal1_via1_endcap")
    m2_pitch = 2 * m2_half + m2_space

    # XOR2, whose X is P
    xor = xor2.place(canvas, xor2.origin(canvas), devices, XOR_NAMES)
    _, b_landing = xor2.input_landings(canvas, xor)

    # A and B leave the XOR2 on Metal2. B's Via1 stands on its bar right of B's landing,
    # A's hangs from its bar over the uncontacted NX diffusion, low enough to clear both.
    a_bar, b_bar = xor.a_bar, xor.b_bar
    b_x = b_landing.center().x + m2_pitch
    b_y = b_bar.bottom + via_side
    a_x = (xor.columns[3] + xor.columns[4]) // 2
    a_y = b_y - 2 * via_cap - m2_space

    # The MAJ3 keeps the offset from the track grid that it has in its own cell, so
    # its C and X landings hold here too.
    least = max(xor.right + space, b_x + via_cap + m1_space - (maj3.x_bar_right(canvas) - canvas.rule("cont_size")))
    carry_x0 = maj3.origin(canvas) + site * -(-(least - maj3.origin(canvas)) // site)
    carry = maj3.place(canvas, carry_x0, devices, CARRY_NAMES)
    maj3.landings(canvas, carry)

    sum_gate = place_sum(canvas, carry.right + space, devices)
    _, height = canvas.frame(canvas.sites_for(sum_gate.right))

    # A: under the carry gate's landings, up to its A pad
    a_pad, b_pad = carry.pads["A"], carry.pads["B"]
    pad_y = a_pad.bottom + via_side
    canvas.via1(a_x, a_y)
    canvas.via1(a_pad.center().x, pad_y, metal1_endcap_vertical=False)
    low = xor.jumper_bottom
    canvas.path("Metal2", [(a_x, a_y), (a_x, low), (a_pad.center().x, low), (a_pad.center().x, pad_y)])

    # B: over A's pad to its own, its Via1 in one piece with B's landing to leave no notch
    canvas.box("Metal1", b_landing.left, b_bar.bottom, b_x + via_cap, b_y + via_side)
    canvas.box("Metal1", b_bar.right, b_bar.bottom, b_x + via_cap, b_bar.top)
    canvas.via1(b_x, b_y, metal1_endcap_vertical=False)
    canvas.via1(b_pad.center().x, pad_y, metal1_endcap_vertical=False)
    high = pad_y + via_cap + m2_space + m2_half
    canvas.path("Metal2", [(b_x, b_y), (b_x, high), (b_pad.center().x, high), (b_pad.center().x, pad_y)])

    # P on Metal2 over the carry gate, a Metal2 space below the cell's top edge so that
    # it keeps clear of any neighbour's Metal2
    top = height - m2_space - m2_half
    x_p, y_p = xor.x_jumper
    p_x, p_y = sum_gate.p_via
    canvas.path("Metal2", [(x_p, y_p), (x_p, top), (p_x, top), (p_x, p_y)])

    # CI: the carry gate's C track carried on to the sum gate's pad
    c_track = carry.c_track
    ci_x = sum_gate.ci_metal.center().x
    canvas.path("Metal1", [(c_track.right - m1_half, carry.tracks.c), (ci_x, carry.tracks.c),
                           (ci_x, sum_gate.tracks.ci)])

    # S: Via1 landing on the track nearest its bar, above the SB jumper's pad
    s_bar = sum_gate.walls["S"]
    above_sb = max(sum_gate.sb_column.top + m1_space, sum_gate.tracks.ci + via_cap + m2_space)
    s_landing = canvas.landing(canvas.track(s_bar.center().x), above_sb, vertical=True)
    if s_landing.right < s_bar.left or s_landing.left > s_bar.right:
        join = (min(s_landing.right, s_bar.right), s_landing.bottom, max(s_landing.left, s_bar.left), s_landing.top)
        canvas.box("Metal1", *join)
        canvas.box("Metal1.pin", *join)

    # pins
    for net, bar in (("A", a_bar), ("B", b_bar), ("CI", c_track), ("CO", carry.x_bar), ("S", s_bar)):
        canvas.box("Metal1.pin", bar.left, bar.bottom, bar.right, bar.top)
        canvas.label("Metal1", bar.center().x, bar.center().y, net)
    return canvas
