"""atslice_xor2_1: X = A ^ B as a NOR2 feeding an AOI21, columns A B NAB B A."""

import klayout.db as db

from atslice.geometry import OPEN, Canvas, contacted_width, gate_poly, nm, strip, to_rail, windows


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    low, high = windows(canvas)
    poly = canvas.rule("poly_width")
    space = canvas.rule("activ_space")
    middle = contacted_width(canvas)
    end = contacted_width(canvas, end=True)
    gap = 2 * end + space

    # column plan: diffusion widths shared by both strips
    widths = [end, middle, gap, middle, middle, end]
    used = sum(widths) + 5 * poly
    canvas.frame(canvas.sites_for(used))
    x0 = canvas.snap((canvas.width - used) // 2)
    columns = []
    x = x0
    for width in widths[:-1]:
        x += width
        columns.append(x + poly // 2)
        x += poly

    # gap tracks: A lowest, then B, then NAB; the PX strap sits just above them
    half = canvas.rule("cont_size") // 2
    pitch = canvas.rule("metal1_width") + canvas.rule("metal1_space")
    nmos_top = canvas.row("nmos_floor") + max(nm(d.w) for key, d in devices.items() if key.startswith("MN"))
    track_a = nmos_top + canvas.rule("poly_cont_activ_space") + half
    track_b = track_a + pitch
    track_nab = track_b + pitch
    strap_bottom = track_nab + pitch - canvas.rule("metal1_width") // 2
    strap_top = strap_bottom + canvas.rule("metal1_width")
    cap = canvas.rule("metal1_cont_endcap")

    # NMOS: NOR2 pull-down, then the AOI21 pull-down
    n_window = {"NAB": (low, OPEN), "X": (low, OPEN)}
    nmos, _ = strip(canvas, "n", x0, [
        ("VSS", True), ("MN_NA", "A"), ("NAB", True, middle), ("MN_NB", "B"),
        ("VSS", True, gap), ("MN_XN", "NAB"), ("X", True), ("MN_XB", "B"),
        ("NX", False, middle), ("MN_XA", "A"), ("VSS", True)], devices, n_window)

    # PMOS: NOR2 series stack, a break, then the AOI21 pull-up
    p_window = {"NAB": (-OPEN, high), "X": (-OPEN, high),
                "PX": (strap_bottom + cap, high),
                "VDD": (strap_top + canvas.rule("metal1_space") + cap, OPEN)}
    nor_p, _ = strip(canvas, "p", x0, [
        ("VDD", True), ("MP_NA", "A"), ("PN", False, middle), ("MP_NB", "B"),
        ("NAB", True)], devices, {"NAB": (-OPEN, high)})
    aoi_p, _ = strip(canvas, "p", columns[2] - poly // 2 - end, [
        ("X", True), ("MP_XN", "NAB"), ("PX", True), ("MP_XB", "B"),
        ("VDD", True), ("MP_XA", "A"), ("PX", True)], devices, p_window)

    # rails
    for region in (nmos[0], nmos[2], nmos[5]):
        to_rail(canvas, region, "VSS")
    for region in (nor_p[0], aoi_p[2]):
        to_rail(canvas, region, "VDD")

    # PX strap under the VDD contacts
    px_left, px_right = aoi_p[1], aoi_p[3]
    canvas.box("Metal1", px_left.x - half, strap_bottom, px_right.x + half, strap_top)

    # A PMOS narrower than the gap plan leaves the PX contacts above the strap, so
    # each PX bar is carried down to it.
    for region in (px_left, px_right):
        canvas.box("Metal1", region.bar.left, strap_bottom, region.bar.right, region.bar.top)

    # gate columns through the gap
    endcap = canvas.rule("poly_endcap")
    bottom = canvas.row("nmos_floor") - endcap
    top = canvas.row("pmos_ceiling") + endcap
    for x in columns:
        gate_poly(canvas, x, bottom, top)

    # input and NAB tracks in the gap
    for column, track in zip(columns, (track_a, track_b, track_nab, track_b, track_a)):
        canvas.poly_contact(column, track)
    a_bar = canvas.metal1(columns[0], track_a, columns[4], track_a)
    b_bar = canvas.metal1(columns[1], track_b, columns[3], track_b)
    nab_p = nor_p[2]
    canvas.box("Metal1", nab_p.bar.left, track_nab - half, nab_p.bar.right, nab_p.bar.top)
    nab_strap = canvas.metal1(nab_p.x, track_nab, columns[2], track_nab)

    # NAB and X jumpers on Metal2, NMOS drain to PMOS drain
    via_half = canvas.rule("via1_size") // 2
    landing = via_half + canvas.rule("metal1_via1_enclosure")
    via_cap = via_half + canvas.rule("metal1_via1_endcap")
    y_n = track_a - canvas.rule("metal1_width") // 2 - canvas.rule("metal1_space") - via_cap
    landing_height = canvas.min_area_width(2 * landing)
    for n_region, p_region in ((nmos[1], nab_p), (nmos[3], aoi_p[0])):
        y_p = p_region.bar.top - via_cap
        canvas.box("Metal1", n_region.x - landing, min(n_region.bar.bottom, y_n + via_cap - landing_height),
                   n_region.x + landing, y_n + via_cap)
        canvas.via1(n_region.x, y_n)
        canvas.via1(p_region.x, y_p)
        canvas.path("Metal2", [(n_region.x, y_n), (n_region.x, y_p), (p_region.x, y_p)])

    # Via1 landings for the router, on Metal2 tracks clear of both jumpers. A's hangs
    # below its bar between the two jumpers' NMOS landings; B's stands on its bar past
    # the end of the NAB strap; X's is on its PMOS bar, below the X jumper.
    canvas.landing(canvas.track((nmos[1].x + nmos[3].x) // 2), a_bar.top - canvas.landing_height())
    canvas.landing(canvas.track(nab_strap.right + canvas.rule("metal1_space") + via_cap, "up"), b_bar.bottom)
    x_bar = aoi_p[0].bar
    canvas.landing(canvas.track(aoi_p[0].x), x_bar.bottom, vertical=True)

    # pins
    canvas.label("Metal1", columns[0], track_a, "A")
    canvas.label("Metal1", columns[1], track_b, "B")
    canvas.label("Metal1", nmos[3].x, nmos[3].contacts[0], "X")
    canvas.label("Metal1", aoi_p[0].x, aoi_p[0].contacts[0], "X")
    for region, net in ((nmos[3], "X"), (aoi_p[0], "X")):
        canvas.box("Metal1.pin", region.bar.left, region.bar.bottom, region.bar.right, region.bar.top)
    return canvas
