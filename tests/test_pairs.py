import math

import klayout.db as db
import pytest

from atslice import pairs
from atslice.cells import draw, fa, maj3, xor2
from atslice.tables import ROOT, load_rules, load_sizing, load_template

RULES = load_rules()
RULE = round(RULES["sensitive_pair_spacing"] * 1000)
GATE = 130
SIDE = 400
HEIGHT = 500


class Drawing:
    """A small test cell drawn on the rule table's layers, in nm."""

    def __init__(self, name="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*RULES.layers[layer])
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def label(self, x, y, text):
        index = self.layout.layer(*RULES.layers["Metal1.text"])
        self.cell.shapes(index).insert(db.Text(text, x, y))

    def strip(self, x, y, diffusions, pmos=False, height=HEIGHT):
        """One Activ strip of `diffusions` contacted regions with a gate between each two.

        Returns the contact centres, left to right.
        """
        length = diffusions * SIDE + (diffusions - 1) * GATE
        self.box("Activ", x, y, x + length, y + height)
        if pmos:
            self.box("pSD", x - 200, y - 200, x + length + 200, y + height + 200)
        centres = []
        for index in range(diffusions):
            left = x + index * (SIDE + GATE)
            cx, cy = left + SIDE // 2, y + height // 2
            self.box("Cont", cx - 80, cy - 80, cx + 80, cy + 80)
            self.box("Metal1", cx - 130, cy - 130, cx + 130, cy + 130)
            centres.append((cx, cy))
            if index < diffusions - 1:
                self.box("GatPoly", left + SIDE, y - 180, left + SIDE + GATE, y + height + 180)
        return centres

    def strap(self, *points):
        """Join Metal1 pads with a Via1 each and a Metal2 wire along their lowest y."""
        y = min(point[1] for point in points)
        for x, pad_y in points:
            self.box("Via1", x - 95, pad_y - 95, x + 95, pad_y + 95)
            self.box("Metal2", x - 150, min(y, pad_y) - 150, x + 150, max(y, pad_y) + 150)
        self.box("Metal2", min(p[0] for p in points) - 150, y - 150, max(p[0] for p in points) + 150, y + 150)

    def save(self, path):
        self.layout.write(str(path))
        return path


def schematic(path, ports, devices, name="cell"):
    """devices: (name, drain, gate, source, kind, fingers)."""
    lines = [f".SUBCKT {name} {' '.join(ports)}"]
    for device, drain, gate, source, kind, fingers in devices:
        bulk = "VDD" if kind == "pmos" else "VSUB"
        lines.append(f"M{device} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
                     f"w={0.5 * fingers:.2f}u l=0.13u ng={fingers} m=1")
    path.write_text("\n".join(lines + [".ENDS", ""]))
    return path


def run(tmp_path, gds, cdl, *pair_list, cell="cell"):
    argv = [cell, "--gds", str(gds), "--schematic", str(cdl), "--report", str(tmp_path / "pairs.md")]
    for first, second in pair_list:
        argv += ["--pair", first, second]
    return pairs.main(argv)


def two_drains(tmp_path, gap, left_first=True):
    """Two NMOS whose drains X and Y face each other `gap` nm apart; X on the left unless told.

    The right one is narrower and sits within the left one's height, so the closest points
    are not corners.
    """
    drawing = Drawing()
    left = drawing.strip(0, 0, 2)
    right = drawing.strip(2 * SIDE + GATE + gap, 150, 2, height=200)
    # left strip: source, gate, drain; right strip: drain, gate, source
    for (sx, sy), name in ((left[0], "SL"), (right[1], "SR")):
        drawing.label(sx, sy, name)
    gds = drawing.save(tmp_path / "cell.gds")
    near, far = ("X", "Y") if left_first else ("Y", "X")
    cdl = schematic(tmp_path / "cell.cdl", ["SL", "SR"],
                    [("N1", near, "GL", "SL", "nmos", 1), ("N2", far, "GR", "SR", "nmos", 1)])
    return gds, cdl


@pytest.mark.parametrize("gap, code", [(RULE, pairs.GOOD), (RULE - 1, pairs.UNDER)])
def test_pair_at_rule_passes_and_one_unit_under_fails(tmp_path, capsys, gap, code):
    gds, cdl = two_drains(tmp_path, gap)
    assert run(tmp_path, gds, cdl, ("X", "Y")) == code
    output = capsys.readouterr().out
    assert f"X Y: {gap / 1000:.3f} um" in output
    assert ("under the sensitive pair spacing" in output) == (code == pairs.UNDER)
    assert output.splitlines()[-1].startswith("PAIRS PASS" if code == pairs.GOOD else "PAIRS FAIL")
    report = (tmp_path / "pairs.md").read_text().splitlines()
    assert "python3 -m atslice.pairs cell" in report[0] and str(gds) in report[0]
    assert f"| X, Y | {gap / 1000:.3f} | {RULE / 1000:.3f} |" in "\n".join(report)


@pytest.mark.parametrize("left_first", [True, False])
def test_pair_in_either_order(tmp_path, left_first):
    gds, cdl = two_drains(tmp_path, 2500, left_first)
    for order in (("X", "Y"), ("Y", "X")):
        spacing, = pairs.measure("cell", gds, cdl, [order], RULES.layers)
        assert spacing.squared == 2500 ** 2
        assert {spacing.near_first[0], spacing.near_second[0]} == {2 * SIDE + GATE, 2 * SIDE + GATE + 2500}


@pytest.mark.parametrize("near_side", ["left", "right"])
def test_closest_of_two_candidates(tmp_path, near_side):
    # X drains on both sides of Y's: one 2.3 um to the side, one 1.5 um to the side and 0.7 um up
    drawing = Drawing()
    middle = drawing.strip(5000, 0, 2)
    drawing.label(*middle[0], "SM")
    y_left = 5000 + SIDE + GATE
    y_right = y_left + SIDE
    width = 2 * SIDE + GATE
    if near_side == "left":
        near = drawing.strip(y_left - 1500 - width, HEIGHT + 700, 2)[::-1]
        far = drawing.strip(y_right + 2300, 0, 2)
    else:
        near = drawing.strip(y_right + 1500, HEIGHT + 700, 2)
        far = drawing.strip(y_left - 2300 - width, 0, 2)[::-1]
    # each list now runs drain first, from the side that faces Y
    drawing.strap(near[0], far[0])
    drawing.label(*near[1], "SN")
    drawing.label(*far[1], "SF")
    gds = drawing.save(tmp_path / "cell.gds")
    cdl = schematic(tmp_path / "cell.cdl", ["SM", "SF", "SN"],
                    [("N1", "Y", "GM", "SM", "nmos", 1), ("N2", "X", "GF", "SF", "nmos", 1),
                     ("N3", "X", "GN", "SN", "nmos", 1)])
    for order in (("X", "Y"), ("Y", "X")):
        spacing, = pairs.measure("cell", gds, cdl, [order], RULES.layers)
        assert spacing.squared == 1500 ** 2 + 700 ** 2
    assert run(tmp_path, gds, cdl, ("X", "Y")) == pairs.UNDER


def test_node_not_in_schematic_fails(tmp_path, capsys):
    gds, cdl = two_drains(tmp_path, 2500)
    assert run(tmp_path, gds, cdl, ("X", "NOPE")) == pairs.BROKEN
    assert "NOPE: not a net of the schematic" in capsys.readouterr().out
    assert "No measurement" in (tmp_path / "pairs.md").read_text()


def test_node_without_diffusion_fails(tmp_path, capsys):
    gds, cdl = two_drains(tmp_path, 2500)
    assert run(tmp_path, gds, cdl, ("X", "GL")) == pairs.BROKEN
    assert "node GL has no diffusion in the layout" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path, capsys):
    _, cdl = two_drains(tmp_path, 2500)
    assert run(tmp_path, tmp_path / "none.gds", cdl, ("X", "Y")) == pairs.BROKEN
    assert "no GDS at" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    _, cdl = two_drains(tmp_path, 2500)
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    assert run(tmp_path, gds, cdl, ("X", "Y")) == pairs.BROKEN
    assert "not readable as GDS" in capsys.readouterr().out


def test_missing_top_cell_fails(tmp_path, capsys):
    gds, cdl = two_drains(tmp_path, 2500)
    assert run(tmp_path, gds, cdl, ("X", "Y"), cell="other") == pairs.BROKEN
    assert "holds no cell other" in capsys.readouterr().out


@pytest.mark.parametrize("text, says", [
    (None, "no schematic at"),
    ("MN1 X GL\n+ = = w=\n", "not readable as CDL"),
    (".SUBCKT other A\nMN1 A A A A sg13_lv_nmos w=1u l=0.13u\n.ENDS\n", "holds no devices of .SUBCKT cell"),
])
def test_missing_or_garbled_schematic_fails(tmp_path, capsys, text, says):
    gds, _ = two_drains(tmp_path, 2500)
    cdl = tmp_path / "broken.cdl"
    if text is not None:
        cdl.write_text(text)
    assert run(tmp_path, gds, cdl, ("X", "Y")) == pairs.BROKEN
    assert says in capsys.readouterr().out


def test_layout_unlike_schematic_fails(tmp_path, capsys):
    gds, _ = two_drains(tmp_path, 2500)
    # one more device than the layout holds
    cdl = schematic(tmp_path / "cell.cdl", ["SL", "SR"],
                    [("N1", "X", "GL", "SL", "nmos", 1), ("N2", "Y", "GR", "SR", "nmos", 1),
                     ("N3", "Y", "GR", "X", "nmos", 1)])
    assert run(tmp_path, gds, cdl, ("X", "Y")) == pairs.BROKEN
    assert "layout does not match the schematic" in capsys.readouterr().out


def test_symmetric_node_is_not_guessed(tmp_path, capsys):
    # two NMOS from SA to drains X and Y on the same gate: nothing tells X from Y
    drawing = Drawing()
    left = drawing.strip(0, 0, 2)
    right = drawing.strip(4000, 0, 2)
    drawing.box("GatPoly", SIDE, HEIGHT + 100, 4000 + SIDE + GATE, HEIGHT + 310)
    drawing.strap(left[0], right[0])
    drawing.label(*left[0], "SA")
    gds = drawing.save(tmp_path / "cell.gds")
    cdl = schematic(tmp_path / "cell.cdl", ["SA"],
                    [("N1", "X", "G", "SA", "nmos", 1), ("N2", "Y", "G", "SA", "nmos", 1)])
    assert run(tmp_path, gds, cdl, ("X", "Y")) == pairs.BROKEN
    assert "node X is matched ambiguously" in capsys.readouterr().out


def test_fingers_and_pmos_match(tmp_path):
    # a two-finger PMOS (source, drain, source) beside a one-finger NMOS
    drawing = Drawing()
    fingers = drawing.strip(0, 2000, 3, pmos=True)
    single = drawing.strip(3000, 0, 2)
    drawing.strap(fingers[0], fingers[2])
    drawing.label(*fingers[0], "VDD")
    drawing.label(*single[0], "VSS")
    # one poly bar across both finger gates, so they are one net
    drawing.box("GatPoly", SIDE, 2000 + HEIGHT + 100, 2 * SIDE + 2 * GATE, 2000 + HEIGHT + 310)
    gds = drawing.save(tmp_path / "cell.gds")
    cdl = schematic(tmp_path / "cell.cdl", ["VDD", "VSS"],
                    [("P1", "Q", "G", "VDD", "pmos", 2), ("N1", "R", "G2", "VSS", "nmos", 1)])
    spacing, = pairs.measure("cell", gds, cdl, [("Q", "R")], RULES.layers)
    finger_drain_right = SIDE + GATE + SIDE
    single_drain_left = 3000 + SIDE + GATE
    assert spacing.squared == (single_drain_left - finger_drain_right) ** 2 + (2000 - HEIGHT) ** 2


def test_full_adder_pair_against_drawn_strips(tmp_path, monkeypatch):
    # record every diffusion the layout scripts draw, with the net the script gave it
    drawn = []

    def recording(original):
        def wrapper(*args, **kwargs):
            diffusions, gates = original(*args, **kwargs)
            drawn.extend(diffusions)
            return diffusions, gates
        return wrapper

    for module in (fa, xor2, maj3):
        monkeypatch.setattr(module, "strip", recording(module.strip))
    canvas = draw("atslice_fa_1", RULES, load_template(), load_sizing())
    gds = tmp_path / "atslice_fa_1.gds"
    canvas.save(gds)

    # second calculation: Activ boxes inside each recorded region, gap by gap
    activ = [shape.box for shape in canvas.cell.shapes(canvas.layer_index["Activ"]).each()]

    def boxes(net):
        found = []
        for region in (d for d in drawn if d.net == net):
            frame = db.Box(region.left, region.bottom, region.right, region.top)
            found += [box & frame for box in activ if (box & frame).area() > 0]
        assert found, net
        return found

    def gap(a, b):
        dx = max(0, b.left - a.right, a.left - b.right)
        dy = max(0, b.bottom - a.top, a.bottom - b.top)
        return math.hypot(dx, dy)

    expected = min(gap(a, b) for a in boxes("P") for b in boxes("COB"))
    spacing, = pairs.measure("atslice_fa_1", gds, ROOT / "cells" / "atslice_fa_1.cdl", [("P", "COB")], RULES.layers)
    assert expected > 0
    assert spacing.distance * 1000 == pytest.approx(expected, abs=1)


def test_flip_flop_pairs(tmp_path, capsys):
    gds = ROOT / "build" / "gds" / "atslice_tsdff_1.gds"
    if not gds.is_file():
        pytest.fail(f"atslice_tsdff_1 has a layout script but {gds} is not built")
    code = pairs.main(["atslice_tsdff_1", "--gds", str(gds), "--report", str(tmp_path / "tsdff_pairs.md")])
    output = capsys.readouterr().out
    assert code == pairs.GOOD, output
    assert len(output.splitlines()) == len(load_sizing()["atslice_tsdff_1"]["sensitive_pairs"]) + 1
