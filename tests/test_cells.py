import klayout.db as db
import pytest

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
