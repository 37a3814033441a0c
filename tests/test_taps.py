"""Tap reach in the plane, on hand-placed cases and the drawn tap, and the tap columns it sets."""

import math

import klayout.db as db
import pytest

from atslice import taps
from atslice.lef import macro_sizes
from atslice.tables import ROOT, load_rules, load_sizing, load_template

CASES = ROOT / "tests" / "cases"
LIMIT_UM = 7.5
GRID_NM = 5


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def tap(template):
    return taps.ties(load_rules(), template, load_sizing())


@pytest.fixture(scope="module")
def sizes():
    found = macro_sizes(CASES / "taps_cells.lef")
    found.update(macro_sizes(ROOT / "lef" / "atslice_tap_1.lef"))
    return found


def check(name, tap, sizes, template, measured, text=None):
    text = text if text is not None else (CASES / name).read_text()
    return taps.check_def(text, sizes, measured, tap[0], template, LIMIT_UM, GRID_NM)


# --- the drawn tap, as the hand figures below take it ---

def test_tap_ties_are_where_the_hand_figures_put_them(tap):
    tap_ties, width = tap
    assert width == 960
    assert sorted(tap_ties) == [("n", db.Box(330, 520, 630, 1160)), ("p", db.Box(0, 3630, 960, 3930))]


def test_ntap_is_wide_enough_for_an_end_row(tap):
    # a 0.30 um ntap1 leaves an end row at 15 um short of the reach (see below)
    ntap = next(box for kind, box in tap[0] if kind == "p")
    assert ntap.width() >= 350


# --- the limit ---

def test_device_just_inside_the_reach_passes(tap, sizes, template):
    # far NMOS corner (8.12, 1.44) um from the ptap's corner (0.63, 1.16): hypot(7.49, 0.28) = 7.4952
    reach = check("taps_reach_inside.def", tap, sizes, template, {"case_reach_inside"})
    assert reach.problems == []
    assert reach.worst_nm["n"] == pytest.approx(math.hypot(7490, 280), abs=0.01)


def test_device_just_past_the_reach_fails(tap, sizes, template):
    # hypot(7.495, 0.28) = 7.5002 um
    reach = check("taps_reach_past.def", tap, sizes, template, {"case_reach_past"})
    assert len(reach.problems) == 1
    assert "NMOS" in reach.problems[0] and "7.500 um" in reach.problems[0]
    assert reach.worst_nm["n"] == pytest.approx(math.hypot(7495, 280), abs=0.01)


# --- staggered columns ---

def test_forty_site_cell_between_staggered_taps_passes(tap, sizes, template):
    reach = check("taps_staggered.def", tap, sizes, template, {"case_wide40"})
    assert reach.problems == []
    assert reach.worst_nm["n"] <= 7500


def test_forty_site_cell_with_the_neighbour_row_tap_removed_fails(tap, sizes, template):
    # TAP_9 is the row-2 tap across the shared VSS rail from the middle of the cell
    text = "\n".join(line for line in (CASES / "taps_staggered.def").read_text().splitlines()
                     if "TAP_9 " not in line)
    reach = check(None, tap, sizes, template, {"case_wide40"}, text)
    assert reach.problems and all("wide (case_wide40): NMOS" in line for line in reach.problems)


# --- the nearest tie is the one that counts, in either order ---

@pytest.mark.parametrize("name", ["taps_near_left.def", "taps_near_right.def"])
def test_nearer_of_two_taps_counts(tap, sizes, template, name):
    # the cell ends 4.17 um across from the nearer ptap and 9.93 um from the other
    reach = check(name, tap, sizes, template, {"case_near"})
    assert reach.problems == []
    assert reach.worst_nm["n"] == pytest.approx(math.hypot(4170, 280), abs=0.01)
    assert reach.worst_nm["p"] == pytest.approx(math.hypot(3840, 1570), abs=0.01)


def shape(kind, left, bottom, right, top, rail=3780, owner="case"):
    return taps.Shape(kind, db.Box(left, bottom, right, top), rail, owner)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_is_the_farther_in_either_order(order):
    ties = [shape("n", 0, 520, 300, 1160)]
    bands = [shape("n", 300, 480, 3300, 1440, owner="near"), shape("n", 300, 480, 6300, 1440, owner="far")]
    reach = taps.judge(bands[::order], ties, LIMIT_UM, GRID_NM)
    assert reach.where["n"] == "far"
    assert reach.worst_nm["n"] == pytest.approx(math.hypot(6000, 280), abs=0.01)


def test_ntap_on_another_rail_does_not_count():
    # the same ntap reaches the band in the plane, but lies under another VDD rail
    band = shape("p", 0, 2060, 3000, 3300, rail=3780)
    ntap = shape("p", 0, 3630, 960, 3930, rail=0)
    reach = taps.judge([band], [ntap], LIMIT_UM, GRID_NM)
    assert len(reach.problems) == 1 and "no ntap1" in reach.problems[0]


# --- end rows ---

def test_end_row_at_15_um_with_the_real_tap_passes(tap, sizes, template):
    reach = check("taps_end_row.def", tap, sizes, template, {"case_gap14", "case_gap13"})
    assert reach.problems == []
    # midway between ties 15 um apart: NMOS hypot(7.35, 0.28), PMOS hypot(7.02, 1.57)
    assert reach.worst_nm["n"] == pytest.approx(math.hypot(7350, 280), abs=0.01)
    assert reach.worst_nm["p"] == pytest.approx(math.hypot(7020, 1570), abs=0.01)


def test_end_row_at_15_um_with_a_narrow_ntap_fails(template):
    # an ntap1 0.30 um wide, centred in the tap, leaves hypot(7.35, 1.57) = 7.516 um
    band = shape("p", 660, 2060, 14660, 3300)
    ntaps = [shape("p", 330, 3630, 630, 3930), shape("p", 15330, 3630, 15630, 3930)]
    reach = taps.judge([band], ntaps, LIMIT_UM, GRID_NM)
    assert len(reach.problems) == 1
    assert reach.worst_nm["p"] == pytest.approx(math.hypot(7350, 1570), abs=0.01)


# --- inputs it can't judge ---

def test_missing_def_fails(tmp_path):
    with pytest.raises(taps.TapError, match="no DEF"):
        taps.read_def_file(tmp_path / "none.def")


@pytest.mark.parametrize("spoil,message", [
    (lambda t: t.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "UNITS"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("ROW")), "ROW"),
    (lambda t: t.replace("COMPONENTS", "PARTS"), "COMPONENTS"),
    (lambda t: t.replace("+ FIXED ( 0 0 ) N", "+ SOURCE DIST"), "no placement"),
    (lambda t: t.replace("( 15840 3780 ) FS", "( 15840 3780 ) E"), "orientation E"),
    (lambda t: t.replace("case_wide40 + PLACED", "case_wide41 + PLACED"), "none of the cells"),
    (lambda t: t.replace("atslice_tap_1", "sg13g2_tap_1"), "no atslice_tap_1"),
])
def test_garbled_def_fails(tap, sizes, template, spoil, message):
    text = spoil((CASES / "taps_staggered.def").read_text())
    with pytest.raises(taps.TapError, match=message):
        check(None, tap, sizes, template, {"case_wide40"}, text)


def test_measured_cell_without_a_size_fails(tap, template):
    with pytest.raises(taps.TapError, match="no size for case_wide40"):
        taps.check_def((CASES / "taps_staggered.def").read_text(), macro_sizes(ROOT / "lef" / "atslice_tap_1.lef"),
                       {"case_wide40"}, tap[0], template, LIMIT_UM, GRID_NM)


# --- placement transforms ---

@pytest.mark.parametrize("orient,expected", [
    ("N", db.Box(1100, 2520, 1300, 3160)), ("FS", db.Box(1100, 4620, 1300, 5260)),
    ("FN", db.Box(1660, 2520, 1860, 3160)), ("S", db.Box(1660, 4620, 1860, 5260)),
])
def test_box_placed_in_each_orientation(orient, expected):
    assert taps.placed(db.Box(100, 520, 300, 1160), orient, 1000, 2000, 960, 3780) == expected


# --- the columns the block takes ---

def test_plan_of_the_drawn_tap(tap, template):
    interior, end = taps.plan(template, tap[0], tap[1], LIMIT_UM, GRID_NM)
    assert (interior, end) == (62, 31)


@pytest.mark.parametrize("rows,interior,end,holds", [
    (2, 31, 31, True), (2, 32, 32, False),
    (4, 62, 31, True), (4, 63, 31, False),
])
def test_model_just_past_each_pitch_fails(tap, template, rows, interior, end, holds):
    sites = 3 * max(interior, end) + 3
    bands, ties = taps.model(rows, sites, interior, end, template, tap[0], tap[1])
    assert (not taps.judge(bands, ties, LIMIT_UM, GRID_NM).problems) == holds


def test_columns_alternate_between_rows_that_share_a_rail():
    rows = taps.columns(6, 126, 62, 31, 2)
    assert rows[0] == rows[5] == [0, 31, 62, 93, 124]
    assert rows[1] == [31, 93] and rows[3] == [31, 93]
    assert rows[2] == rows[4] == [0, 62, 124]


@pytest.mark.parametrize("sites", range(120, 190))
def test_no_two_taps_face_each_other_across_a_vss_rail(sites):
    rows = taps.columns(16, sites, 62, 31, 2)
    for lower in range(1, 15, 2):
        assert not set(rows[lower]) & set(rows[lower + 1])
    # every row end has a tap on one side of its VSS rail
    assert sites - 2 in rows[0] and sites - 2 in rows[15]
    for lower in range(1, 15, 2):
        assert sites - 2 in rows[lower] + rows[lower + 1]


def test_odd_row_count_is_refused():
    with pytest.raises(taps.TapError, match="even row count"):
        taps.columns(5, 126, 62, 31, 2)


# --- the block's VSUB-to-VSS join ---

def test_vss_join_stays_inside_the_tap_and_meets_rail_and_pin(template):
    rules = load_rules()
    join = taps.vss_join(rules, template, load_sizing())
    outline = db.Box(0, 0, 960, 3780)
    assert all(outline.contains(box.p1) and outline.contains(box.p2) for box in join.values())
    cut, metal1, metal2 = join["Via1"], join["Metal1"], join["Metal2"]
    assert cut.width() == cut.height() == 190
    # V1.c, V1.c1 and Mn.c, Mn.c1, with the endcaps along the wire
    assert (cut.left - metal1.left, metal1.top - cut.top, cut.bottom - metal1.bottom) == (10, 50, 50)
    assert (cut.left - metal2.left, cut.bottom - metal2.bottom) == (5, 50)
    rail_top = 220
    assert metal1.bottom < rail_top and cut.bottom < rail_top
    vsub_pin = db.Box(380, 400, 580, 1280)
    assert metal2.contains(vsub_pin.p1) and metal2.top == vsub_pin.top


def test_band_edge_off_the_grid_is_sampled():
    # a band ending 3 nm past a grid line: its far corner still counts
    ties = [shape("n", 0, 520, 300, 1160)]
    reach = taps.judge([shape("n", 300, 480, 7803, 1440)], ties, LIMIT_UM, GRID_NM)
    assert reach.worst_nm["n"] == pytest.approx(math.hypot(7503, 280), abs=0.01)
    assert len(reach.problems) == 1


def test_check_counts_the_taps(tap, sizes, template):
    assert check("taps_staggered.def", tap, sizes, template, {"case_wide40"}).taps == 15


def test_check_counts_the_measured_instances(tap, sizes, template):
    reach = check("taps_staggered.def", tap, sizes, template, {"case_wide40"})
    assert reach.measured == {"case_wide40": 1}
