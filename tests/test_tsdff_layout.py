"""The flip-flop's layout script: its plan, its rows and what it refuses."""

import pytest

from atslice.cells import tsdff
from atslice.geometry import Canvas
from atslice.tables import Device, load_rules, load_sizing, load_template


@pytest.fixture(scope="module")
def inputs():
    rules, template, sizing = load_rules(), load_template(), load_sizing()
    return rules, template, dict(sizing[tsdff.CELL]["balanced"])


def test_every_device_is_drawn_once(inputs):
    drawn = [name for entry in tsdff.PLAN if isinstance(entry, tuple) for name in entry]
    assert sorted(drawn) == sorted(inputs[2]) == sorted(tsdff.GATES)


def test_diffusion_and_gate_lines_alternate():
    for line, entry in enumerate(tsdff.PLAN):
        assert not isinstance(entry, tuple if line % 2 == 0 else str), f"line {line}: {entry}"


def test_plan_draws_in_55_sites(inputs):
    rules, template, devices = inputs
    canvas = tsdff.draw(tsdff.CELL, rules, template, devices)
    assert canvas.width == 55 * round(template.site_width * 1000)


def test_outer_lines_keep_half_an_activ_space_from_the_edges(inputs):
    rules, template, devices = inputs
    canvas = Canvas("case", rules, template)
    grid = tsdff.Grid(canvas, devices)
    site = round(template.site_width * 1000)
    half_space = canvas.rule("activ_space") // 2
    assert grid.x(0) - grid.reach >= half_space
    right = grid.x(len(tsdff.PLAN) - 1) + grid.reach + half_space
    assert (grid.sites - 1) * site < right <= grid.sites * site


def test_via_on_another_nets_line_is_refused(inputs):
    rules, template, devices = inputs
    grid = tsdff.Grid(Canvas("case", rules, template), devices)
    with pytest.raises(ValueError, match="holds CKN_A"):
        tsdff.terminal(grid, {}, {}, "A_M", 0)
    with pytest.raises(ValueError, match="whose gates are not A_M"):
        tsdff.terminal(grid, {}, {}, "A_M", 1)


def bus_room(canvas, found):
    """Room left above the upper poly bus, by the poly rules."""
    pad = canvas.rule("cont_size") // 2 + canvas.rule("cont_poly_enclosure")
    return found.strap_high - found.bus_high - canvas.rule("poly_width") // 2 - canvas.rule("poly_space") - pad


@pytest.mark.parametrize("device", ["MN_A_M", "MP_A_M"])
@pytest.mark.parametrize("past,fits", [(0, True), (5, False)])
def test_ring_rows_leave_room_for_two_buses(inputs, device, past, fits):
    rules, template, devices = inputs
    canvas = Canvas("case", rules, template)
    room = bus_room(canvas, tsdff.rows(canvas, devices))
    assert room > 0
    ring = devices[device]
    wider = dict(devices, **{device: Device(ring.w + (room + past) / 1000, ring.l, ring.nf)})
    if fits:
        assert bus_room(canvas, tsdff.rows(canvas, wider)) == 0
    else:
        with pytest.raises(ValueError, match="no room for two poly buses"):
            tsdff.rows(canvas, wider)
