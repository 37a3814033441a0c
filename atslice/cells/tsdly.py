"""atslice_tsdly_1: X = A through an even chain of inverters, drawn in pairs that share a source."""

from dataclasses import dataclass

import klayout.db as db

from atslice.geometry import OPEN, Canvas, contacted_width, gate_poly, nm, strip, to_rail, windows

CELL = "atslice_tsdly_1"
# A and X land on the same gap track, so each needs a pair of its own.
LEAST_STAGES = 4


@dataclass(frozen=True)
class Stage:
    suffix: str
    size: str
    input: str
    output: str

    @property
    def nmos(self):
        return f"MN_{self.suffix}"

    @property
    def pmos(self):
        return f"MP_{self.suffix}"


def check_stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < LEAST_STAGES or stages % 2:
        raise ValueError(f"{CELL}: cannot draw {stages!r} stages, the chain is drawn in pairs "
                         f"and needs an even count of {LEAST_STAGES} or more")


def chain(stages):
    """The stages from A to X."""
    check_stages(stages)
    result = []
    for number in range(1, stages + 1):
        if number == 1:
            suffix, size = "IN", "IN"
        elif number == stages:
            suffix, size = "OUT", "OUT"
        else:
            suffix, size = f"MID{number - 1}", "MID"
        gate = "A" if number == 1 else f"N{number - 1}"
        result.append(Stage(suffix, size, gate, "X" if number == stages else f"N{number}"))
    return result


# layout

def draw(name, rules, template, devices, stages):
    stages = chain(stages)
    for key in devices:
        if devices[key].nf != 1:
            raise ValueError(f"{name}: {key} has {devices[key].nf} fingers, the chain is drawn with one")
    canvas = Canvas(name, rules, template)
    low, high = windows(canvas)
    poly = canvas.rule("poly_width")
    half = canvas.rule("cont_size") // 2
    pad = half + canvas.rule("cont_poly_enclosure")
    m1_half = canvas.rule("metal1_width") // 2
    m1_space = canvas.rule("metal1_space")
    poly_space = canvas.rule("poly_space")
    space = canvas.rule("activ_space")
    to_poly = canvas.rule("activ_cont_poly_space")
    pad_metal = half + canvas.rule("metal1_cont_endcap")
    end = contacted_width(canvas, end=True)
    middle = contacted_width(canvas)
    pair_width = 2 * end + middle + 2 * poly
    pairs = len(stages) // 2
    used = pairs * pair_width + (pairs - 1) * space

    # gap tracks, chain pads below the pin landings
    nmos_top = canvas.row("nmos_floor") + max(nm(d.w) for key, d in devices.items() if key.startswith("MN"))
    pmos_bottom = canvas.row("pmos_ceiling") - max(nm(d.w) for key, d in devices.items() if key.startswith("MP"))
    track_chain = nmos_top + canvas.rule("poly_cont_activ_space") + half
    landing_half = canvas.landing_height() // 2
    via_cap = canvas.rule("via1_size") // 2 + canvas.rule("metal1_via1_endcap")
    track_pins = track_chain + max(2 * pad + poly_space, pad_metal + m1_space + via_cap)
    track_pins = canvas.snap(track_pins)
    if track_pins + pad + canvas.rule("poly_activ_space") > pmos_bottom:
        raise ValueError(f"{name}: no room between the strips for the pin track")

    # A's Via1 landing stands on a Metal2 track between the first pair's drain bars, so
    # the pairs are shifted until one track falls there, and widened by a site if need be.
    second_column = end + poly + middle + poly // 2
    room_left = canvas.rule("cont_activ_enclosure") + 2 * half + m1_space + landing_half
    room_right = second_column + poly // 2 + to_poly - m1_space - landing_half
    sites = canvas.sites_for(used)
    placement = None
    while placement is None:
        width = sites * nm(template.site_width)
        for x0 in range(canvas.snap(space // 2), width - used - space // 2 + 1, canvas.grid):
            track = canvas.track(x0 + room_left, "up")
            if track <= x0 + room_right:
                placement = x0, track
                break
        else:
            sites += 1
    x0, a_track = placement
    canvas.frame(sites)

    # strips pair by pair, rail contacts clear of the gap metal
    cap = canvas.rule("metal1_cont_endcap")
    n_window = {stage.output: (low, OPEN) for stage in stages}
    n_window["VSS"] = (-OPEN, track_chain - pad_metal - m1_space - cap)
    p_window = {stage.output: (-OPEN, high) for stage in stages}
    p_window["VDD"] = (track_pins + max(pad_metal, via_cap) + m1_space + cap, OPEN)
    drains, columns = [], []
    x = x0
    for index in range(pairs):
        left, right = stages[2 * index], stages[2 * index + 1]
        regions = {}
        for kind, rail, window in (("n", "VSS", n_window), ("p", "VDD", p_window)):
            prefix = "MN" if kind == "n" else "MP"
            regions[kind], _ = strip(canvas, kind, x, [
                (left.output, True), (f"{prefix}_{left.size}", left.input), (rail, True),
                (f"{prefix}_{right.size}", right.input), (right.output, True)], devices, window)
            to_rail(canvas, regions[kind][1], rail)
        for side in (0, 2):
            drains.append((regions["n"][side], regions["p"][side]))
        columns += [x + end + poly // 2, x + end + poly + middle + poly // 2]
        x += pair_width + space

    # gate columns
    endcap = canvas.rule("poly_endcap")
    for column in columns:
        gate_poly(canvas, column, canvas.row("nmos_floor") - endcap, canvas.row("pmos_ceiling") + endcap)

    # drain bars, NMOS to PMOS
    bars = []
    for n_region, p_region in drains:
        bars.append(canvas.box("Metal1", n_region.bar.left, n_region.bar.bottom,
                               n_region.bar.right, p_region.bar.top))

    # Within a pair the left drain reaches across to the right gate, whose pad sits
    # off its column, away from the right drain bar.
    for index in range(pairs):
        column = columns[2 * index + 1]
        pad_x = bars[2 * index + 1].left - m1_space - m1_half
        canvas.poly_contact(column, track_chain, pad_x=pad_x, vertical=True)
        canvas.metal1(drains[2 * index][0].x, track_chain, pad_x, track_chain)

    # Between pairs the left drain bar of the next pair is in the way, so the next
    # gate's poly runs under it to a pad on the previous drain bar.
    for index in range(1, pairs):
        previous_column, column = columns[2 * index - 1], columns[2 * index]
        pad_x = canvas.snap(previous_column + poly // 2 + poly_space + pad + canvas.grid - 1)
        if pad_x + m1_half + m1_space > bars[2 * index].left:
            raise ValueError(f"{name}: no room for the pad of stage {2 * index + 1}")
        canvas.poly_contact(column, track_chain, pad_x=pad_x, vertical=True)
        canvas.metal1(drains[2 * index - 1][0].x, track_chain, pad_x, track_chain)

    # A pad and landing beside the first drain bar
    a_pad = bars[0].right + m1_space + m1_half
    a_metal = canvas.poly_contact(columns[0], track_pins, pad_x=a_pad, vertical=True)
    a_landing = canvas.landing(a_track, track_pins - via_cap, vertical=True)
    # The two are joined only over their common height, which leaves no Metal1 notch.
    join = db.Box(a_metal.left, max(a_metal.bottom, a_landing.bottom),
                  max(a_metal.right, a_landing.left), min(a_metal.top, a_landing.top))
    canvas.box("Metal1", join.left, join.bottom, join.right, join.top)
    for box in (a_metal, join):
        canvas.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
    canvas.label("Metal1", a_track, track_pins, "A")

    # X landing on the free track nearest the last drain bar
    x_bar = bars[-1]
    x_region = drains[-1][0]
    lowest = bars[-2].right + m1_space + via_cap
    highest = canvas.width - space // 2 - via_cap
    tracks = [track for track in range(canvas.track(lowest, "up"), highest + 1, nm(template.site_width))]
    if not tracks:
        raise ValueError(f"{name}: no Metal2 track for the X landing")
    x_track = min(tracks, key=lambda track: abs(track - x_region.x))
    x_landing = canvas.landing(x_track, track_pins - landing_half)
    join = db.Box(min(x_bar.left, x_landing.right), x_landing.bottom,
                  max(x_bar.right, x_landing.left), x_landing.top)
    canvas.box("Metal1", join.left, join.bottom, join.right, join.top)
    for box in (x_bar, join):
        canvas.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
    canvas.label("Metal1", x_region.x, track_pins, "X")
    return canvas
