import re

import klayout.db as db
import pytest

from atslice.cells import draw
from atslice.cells.tsdly import CELL
from atslice.tables import ROOT, load_rules, load_sizing, load_template
from test_cells import landings, pin_metal, region

SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
DEVICE = re.compile(r"^(M\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=1 m=1$")


@pytest.fixture(scope="module")
def inputs():
    return load_rules(), load_template(), load_sizing()


@pytest.fixture(scope="module")
def entry(inputs):
    return inputs[2][CELL]


def size_of(name):
    """The sizing key of a CDL device: MN_MID7 is sized by MN_MID."""
    return re.sub(r"\d+$", "", name)


def test_schematic_has_every_stage_at_table_size(entry):
    devices = [DEVICE.match(line) for line in SCHEMATIC.read_text().splitlines() if line.startswith("M")]
    assert all(devices)
    assert len(devices) == 2 * entry["stages"]
    assert len({match[1] for match in devices}) == len(devices)
    for match in devices:
        table = entry["balanced"][size_of(match[1])]
        assert (float(match[7]), float(match[8])) == pytest.approx((table.w, table.l))


def test_schematic_chain_runs_from_a_to_x(entry):
    drives = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            drives.setdefault(match[3], set()).add(match[2])
    net, count = "A", 0
    while net in drives:
        (net,) = drives[net]
        count += 1
    assert (net, count) == ("X", entry["stages"])


@pytest.mark.parametrize("stages", [21, 2, 0])
def test_undrawable_stage_count_fails(inputs, entry, stages):
    rules, template, _ = inputs
    with pytest.raises(ValueError, match=f"cannot draw {stages} stages"):
        draw(CELL, rules, template, {CELL: dict(entry, stages=stages)})


def test_layout_has_one_gate_per_device(inputs, entry):
    canvas = draw(CELL, *inputs)
    gates = (region(canvas, "Activ") & region(canvas, "GatPoly")).merged()
    assert gates.count() == 2 * entry["stages"]


@pytest.mark.parametrize("port", ["A", "X"])
def test_signal_pins_have_a_via1_landing_on_a_track(inputs, port):
    canvas = draw(CELL, *inputs)
    found = landings(inputs[0], inputs[1], pin_metal(canvas, port), region(canvas, "Metal2"), canvas.width)
    assert found, f"{CELL}/{port}: no Via1 lands on a Metal2 track"
