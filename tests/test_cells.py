import klayout.db as db
import pytest

from atslice import taps
from atslice.cells import CELLS, draw
from atslice.geometry import Canvas, contact_column, strip
from atslice.geometry import nm
from atslice.tables import Device, load_rules, load_sizing, load_template


@pytest.fixture(scope="module")
def inputs():
    return load_rules(), load_template(), load_sizing()


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.layer_index[layer]))


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_fits_whole_sites(inputs, name):
    canvas = draw(name, *inputs)
    site = round(inputs[1].site_width * 1000)
    assert canvas.width % site == 0 and canvas.height == round(inputs[1].site_height * 1000)
    boundary = region(canvas, "prBoundary")
    assert boundary.bbox() == db.Box(0, 0, canvas.width, canvas.height)


def test_vsub_never_touches_vss(inputs):
    canvas = draw("atslice_tap_1", *inputs)
    metal1 = region(canvas, "Metal1").merged()
    ptap_contacts = region(canvas, "Cont") & region(canvas, "pSD")
    assert not ptap_contacts.is_empty()
    vsub_metal1 = metal1.interacting(ptap_contacts)
    half_rail = round(inputs[1].row["rail_width"] * 500)
    rail = db.Region(db.Box(0, -half_rail, canvas.width, half_rail))
    assert vsub_metal1.interacting(rail).is_empty()
    assert not region(canvas, "Metal2").interacting(region(canvas, "Via1") & vsub_metal1).is_empty()


@pytest.mark.parametrize("name", ["atslice_xor2_1", "atslice_maj3_1"])
def test_logic_cells_have_no_taps(inputs, name):
    canvas = draw(name, *inputs)
    activ = region(canvas, "Activ")
    gates = activ & region(canvas, "GatPoly")
    diffusion_pieces = (activ - region(canvas, "GatPoly")).merged()
    # every Activ piece touches a gate, so none is a tie
    assert diffusion_pieces.not_interacting(gates).is_empty()


def test_uncontacted_strip_end_fails(inputs):
    rules, template, sizing = inputs
    canvas = Canvas("case", rules, template)
    canvas.frame(4)
    with pytest.raises(ValueError, match="strip end VSS must be contacted"):
        strip(canvas, "n", 300, [("VSS", False), ("MN_NA", "A"), ("NAB", True)],
              sizing["atslice_xor2_1"]["balanced"])


def test_contact_column_needs_room(inputs):
    rules, template, _ = inputs
    canvas = Canvas("case", rules, template)
    with pytest.raises(ValueError, match="no room for a contact"):
        contact_column(canvas, 0, 0, 155)
    centres, _ = contact_column(canvas, 0, 0, 160)
    assert centres == [80]
    centres, _ = contact_column(canvas, 0, 0, 500)
    assert len(centres) == 2 and centres[1] - centres[0] == 340


def test_unknown_cell_fails(inputs):
    with pytest.raises(KeyError, match="no layout script"):
        draw("atslice_nokit_1", *inputs)


def test_sites_for_rounds_up_just_past_a_site(inputs):
    rules, template, _ = inputs
    canvas = Canvas("case", rules, template)
    site, space = nm(template.site_width), nm(rules["activ_space"])
    assert canvas.sites_for(8 * site - space) == 8
    assert canvas.sites_for(8 * site - space + 1) == 9


def test_contact_column_second_contact_just_fits(inputs):
    rules, template, _ = inputs
    canvas = Canvas("case", rules, template)
    assert len(contact_column(canvas, 0, 0, 499)[0]) == 1
    assert len(contact_column(canvas, 0, 0, 500)[0]) == 2


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_activ_steps_clear_of_the_narrow_gate(inputs, order):
    rules, template, _ = inputs
    devices = {"narrow": Device(0.36, 0.13, 1), "wide": Device(0.60, 0.13, 1)}
    gates = [("narrow", "A"), ("wide", "B")]
    if order == "wide first":
        gates.reverse()
    canvas = Canvas("case", rules, template)
    canvas.frame(6)
    regions, placed = strip(canvas, "n", 300, [("VSS", True), gates[0], ("X", True), gates[1], ("VSS", True)], devices)
    activ = region(canvas, "Activ").merged()
    narrow = next(gate for gate in placed if gate.device == "narrow")
    wide = next(gate for gate in placed if gate.device == "wide")
    assert regions[1].top == wide.top
    # no Activ beside the narrow gate's poly above its channel, within Gat.d
    reach = nm(rules["poly_width"]) // 2 + nm(rules["poly_activ_space"])
    band = db.Box(narrow.x - reach, narrow.top, narrow.x + reach, wide.top)
    assert (activ & db.Region(band)).is_empty()
    # the wide device keeps its full width beside its own poly
    assert not (activ & db.Region(db.Box(wide.x - reach, wide.top - 10, wide.x + reach, wide.top))).is_empty()


# --- pin access: the router's Via1 must land on every signal pin ---

def landings(rules, template, pin, metal2, width, step=5):
    """Track positions (x, y) where a Via1 lands wholly on the pin's Metal1, with its
    Metal2 pad clear of the cell's other Metal2. Tracks are one per CoreSite."""
    half = nm(rules["via1_size"]) // 2
    side = half + nm(rules["metal1_via1_enclosure"])
    cap = half + nm(rules["metal1_via1_endcap"])
    m2_side = max(half + nm(rules["metal2_via1_enclosure"]), nm(rules["metal2_width"]) // 2)
    m2_cap = half + nm(rules["metal2_via1_endcap"])
    space = nm(rules["metal2_space"])
    site = nm(template.site_width)
    found = []
    box = pin.bbox()
    for x in range(0, width + 1, site):
        for y in range(box.bottom, box.top + 1, step):
            for m1 in (db.Box(x - cap, y - side, x + cap, y + side), db.Box(x - side, y - cap, x + side, y + cap)):
                if not (db.Region(m1) - pin).is_empty():
                    continue
                for m2 in (db.Box(x - m2_cap, y - m2_side, x + m2_cap, y + m2_side),
                           db.Box(x - m2_side, y - m2_cap, x + m2_side, y + m2_cap)):
                    if (metal2 & db.Region(m2.enlarged(space - 1, space - 1))).is_empty():
                        found.append((x, y))
                        break
    return found


def pin_metal(canvas, name):
    metal1 = region(canvas, "Metal1").merged()
    labels = canvas.cell.shapes(canvas.layer_index["Metal1.text"])
    points = [text.position() for text in (shape.text for shape in labels.each()) if text.string == name]
    assert points, f"no label {name}"
    return metal1.interacting(db.Region([db.Box(p.x, p.y, p.x + 1, p.y + 1) for p in points]))


@pytest.mark.parametrize("name,port", [("atslice_xor2_1", p) for p in ("A", "B", "X")]
                         + [("atslice_maj3_1", p) for p in ("A", "B", "C", "X")]
                         + [("atslice_tsdff_1", p) for p in ("DP", "DN", "CK", "Q", "QN")])
def test_every_signal_pin_has_a_via1_landing_on_a_track(inputs, name, port):
    canvas = draw(name, *inputs)
    found = landings(inputs[0], inputs[1], pin_metal(canvas, port), region(canvas, "Metal2"), canvas.width)
    assert found, f"{name}/{port}: no Via1 lands on a Metal2 track"


@pytest.mark.parametrize("height,lands", [(200, False), (210, True)])
def test_via1_landing_needs_the_enclosed_height(inputs, height, lands):
    pin = db.Region(db.Box(0, 1000, 1920, 1000 + height))
    assert bool(landings(inputs[0], inputs[1], pin, db.Region(), 1920)) == lands


def test_via1_landing_keeps_clear_of_other_metal2(inputs):
    pin = db.Region(db.Box(800, 1000, 1200, 1210))
    near = db.Region(db.Box(1100, 0, 1300, 3000))
    assert landings(inputs[0], inputs[1], pin, db.Region(), 1920)
    assert not landings(inputs[0], inputs[1], pin, near, 1920)


# --- tap reach: a row cell fits between two tap columns or holds a tap of its own ---

@pytest.fixture(scope="module")
def gap_sites(inputs):
    """Sites between two taps of an interior row of the block, at the pitch that holds tap_reach."""
    rules, template, sizing = inputs
    tap_ties, tap_width = taps.ties(rules, template, sizing)
    interior, _end = taps.plan(template, tap_ties, tap_width, rules["tap_reach"], nm(rules.grid))
    return interior - template.row["tap_sites"]


def held_taps(canvas):
    """x spans (nm) of the taps a cell holds: a VSUB pin over a contacted ptap1, with a contacted ntap1 above."""
    activ, contacts = region(canvas, "Activ"), region(canvas, "Cont")
    ptap = (activ & region(canvas, "pSD")) - region(canvas, "NWell")
    ntap = (activ & region(canvas, "NWell")) - region(canvas, "pSD")
    spans = []
    labels = canvas.cell.shapes(canvas.layer_index["Metal2.text"])
    for text in (shape.text for shape in labels.each()):
        if text.string != "VSUB":
            continue
        pin = region(canvas, "Metal2.pin").interacting(db.Region(db.Box(text.x, text.y, text.x + 1, text.y + 1)))
        under = ptap.interacting(pin).interacting(contacts)
        assert not under.is_empty(), f"{canvas.name}: VSUB pin with no contacted ptap1 under it"
        site = nm(canvas.template.site_width)
        left = under.bbox().center().x // site * site
        span = db.Region(db.Box(left, 0, left + canvas.template.row["tap_sites"] * site, canvas.height * 2))
        assert not (ntap & span).interacting(contacts).is_empty(), f"{canvas.name}: tap with no ntap1"
        spans.append((left, left + canvas.template.row["tap_sites"] * site))
    return sorted(spans)


def parts_beside_taps(width, spans):
    """Widths (nm) of the parts of a cell that no held tap covers."""
    edges = [0] + [x for span in spans for x in span] + [width]
    return [right - left for left, right in zip(edges[::2], edges[1::2])]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_row_cell_fits_between_tap_columns(inputs, gap_sites, name):
    canvas = draw(name, *inputs)
    site = nm(inputs[1].site_width)
    limit = gap_sites * site
    parts = parts_beside_taps(canvas.width, held_taps(canvas))
    assert all(part <= limit for part in parts), (f"{name}: parts of {[part // site for part in parts]} sites "
                                                  f"beside its taps, more than {limit // site}")


@pytest.mark.parametrize("extra,fits", [(0, True), (1, False)])
def test_tapless_cell_just_past_the_gap_fails(inputs, gap_sites, extra, fits):
    site = nm(inputs[1].site_width)
    assert gap_sites == 60
    parts = parts_beside_taps((gap_sites + extra) * site, [])
    assert (max(parts) <= gap_sites * site) == fits


def test_vsub_pin_without_a_tap_under_it_fails(inputs):
    canvas = Canvas("case", inputs[0], inputs[1])
    canvas.frame(4)
    canvas.pin("Metal2", db.Box(860, 400, 1060, 1280), "VSUB")
    with pytest.raises(AssertionError, match="no contacted ptap1"):
        held_taps(canvas)
