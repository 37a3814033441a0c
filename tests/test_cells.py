import klayout.db as db
import pytest

from atslice.cells import CELLS, draw
from atslice.geometry import Canvas, contact_column, strip
from atslice.tables import load_rules, load_sizing, load_template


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
