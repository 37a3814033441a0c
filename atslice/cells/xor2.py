"""atslice_xor2_1: X = A ^ B as a NOR2 feeding an AOI21, columns A B NAB B A."""

from types import SimpleNamespace

from atslice.geometry import OPEN, Canvas, contacted_width, gate_poly, nm, strip, to_rail, windows

DEVICES = ("MN_NA", "MN_NB", "MP_NA", "MP_NB", "MN_XN", "MN_XB", "MN_XA", "MP_XN", "MP_XB", "MP_XA")


def widths(canvas):
    """Diffusion widths shared by both strips, left to right."""
    middle = contacted_width(canvas)
    end = contacted_width(canvas, end=True)
    gap = 2 * end + canvas.rule("activ_space")
    return [end, middle, gap, middle, middle, end]


def span(canvas):
    """Width from the left Activ edge to the right one."""
    return sum(widths(canvas)) + 5 * canvas.rule("poly_width")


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
    middle = contacted_width(canvas)
    end = contacted_width(canvas, end=True)
    gap = 2 * end + canvas.rule("activ_space")
    columns = []
    x = x0
    for width in widths(canvas)[:-1]:
        x += width
        columns.append(x + poly // 2)
        x += poly

    # gap tracks: A lowest, then B, then NAB; the PX strap sits just above them
    half = canvas.rule("cont_size") // 2
    pitch = canvas.rule("metal1_width") + canvas.rule("metal1_space")
    nmos_top = canvas.row("nmos_floor") + max(nm(devices[name(key)].w) for key in DEVICES if key.startswith("MN"))
    track_a = nmos_top + canvas.rule("poly_cont_activ_space") + half
    track_b = track_a + pitch
    track_nab = track_b + pitch
    strap_bottom = track_nab + pitch - canvas.rule("metal1_width") // 2
    strap_top = strap_bottom + canvas.rule("metal1_width")
    cap = canvas.rule("metal1_cont_endcap")

    # NMOS: NOR2 pull-down, then the AOI21 pull-down
    n_window = {name("NAB"): (low, OPEN), name("X"): (low, OPEN)}
    nmos, _ = strip(canvas, "n", x0, [
        ("VSS", True), (name("MN_NA"), name("A")), (name("NAB"), True, middle), (name("MN_NB"), name("B")),
        ("VSS", True, gap), (name("MN_XN"), name("NAB")), (name("X"), True), (name("MN_XB"), name("B")),
        (name("NX"), False, middle), (name("MN_XA"), name("A")), ("VSS", True)], devices, n_window)

    # PMOS: NOR2 series stack, a break, then the AOI21 pull-up
    p_window = {name("NAB"): (-OPEN, high), name("X"): (-OPEN, high),
                name("PX"): (strap_bottom + cap, high),
                "VDD": (strap_top + canvas.rule("metal1_space") + cap, OPEN)}
    nor_p, _ = strip(canvas, "p", x0, [
        ("VDD", True), (name("MP_NA"), name("A")), (name("PN"), False, middle), (name("MP_NB"), name("B")),
        (name("NAB"), True)], devices, {name("NAB"): (-OPEN, high)})
    aoi_p, _ = strip(canvas, "p", columns[2] - poly // 2 - end, [
        (name("X"), True), (name("MP_XN"), name("NAB")), (name("PX"), True), (name("MP_XB"), name("B")),
        ("VDD", True), (name("MP_XA"), name("A")), (name("PX"), True)], devices, p_window)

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
    tops = []
    for n_region, p_region in ((nmos[1], nab_p), (nmos[3], aoi_p[0])):
        y_p = p_region.bar.top - via_cap
        canvas.box("Metal1", n_region.x - landing, min(n_region.bar.bottom, y_n + via_cap - landing_height),
                   n_region.x + landing, y_n + via_cap)
        canvas.via1(n_region.x, y_n)
        canvas.via1(p_region.x, y_p)
        canvas.path("Metal2", [(n_region.x, y_n), (n_region.x, y_p), (p_region.x, y_p)])
        tops.append(y_p)

    return SimpleNamespace(
        columns=columns, nmos=nmos, nor_p=nor_p, aoi_p=aoi_p, right=x0 + span(canvas),
        a_bar=a_bar, b_bar=b_bar, nab_strap=nab_strap, via_cap=via_cap,
        x_jumper=(nmos[3].x, tops[1]), jumper_bottom=y_n)


def input_landings(canvas, part):
    """Via1 landings for A and B on Metal2 tracks clear of both jumpers.

    A's hangs below its bar between the two jumpers' NMOS landings, B's stands
    on its bar past the end of the NAB strap.
    """
    a_landing = canvas.landing(canvas.track((part.nmos[1].x + part.nmos[3].x) // 2),
                               part.a_bar.top - canvas.landing_height())
    b_landing = canvas.landing(canvas.track(part.nab_strap.right + canvas.rule("metal1_space") + part.via_cap, "up"),
                               part.b_bar.bottom)
    return a_landing, b_landing


def draw(name, rules, template, devices):
    canvas = Canvas(name, rules, template)
    canvas.frame(canvas.sites_for(span(canvas)))
    part = place(canvas, origin(canvas), devices)
    nmos, aoi_p, columns = part.nmos, part.aoi_p, part.columns

    # Via1 landings for the router; X's is on its PMOS bar, below the X jumper
    input_landings(canvas, part)
    x_bar = aoi_p[0].bar
    canvas.landing(canvas.track(aoi_p[0].x), x_bar.bottom, vertical=True)

    # pins
    canvas.label("Metal1", columns[0], part.a_bar.center().y, "A")
    canvas.label("Metal1", columns[1], part.b_bar.center().y, "B")
    canvas.label("Metal1", nmos[3].x, nmos[3].contacts[0], "X")
    canvas.label("Metal1", aoi_p[0].x, aoi_p[0].contacts[0], "X")
    for region in (nmos[3], aoi_p[0]):
        canvas.box("Metal1.pin", region.bar.left, region.bar.bottom, region.bar.right, region.bar.top)
    return canvas
