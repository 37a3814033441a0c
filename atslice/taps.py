"""Tap reach: every device band of a tapless cell lies within tap_reach of a tie of its own kind."""

import re
from collections import Counter
from dataclasses import dataclass, field, replace

import klayout.db as db
import numpy

from atslice.cells import draw
from atslice.geometry import nm

TAP = "atslice_tap_1"
ORIENTS = ("N", "FS", "FN", "S")


class TapError(ValueError):
    """A placement that can't be read or judged."""


@dataclass(frozen=True)
class Shape:
    """A device band or a tie, placed, in nm. kind is "n" (NMOS, ptap1) or "p" (PMOS, ntap1)."""
    kind: str
    box: db.Box
    rail: int
    owner: str


@dataclass(frozen=True)
class Reach:
    worst_nm: dict
    where: dict
    problems: list
    taps: int = 0
    measured: dict = field(default_factory=dict)


# cell geometry

def bands(template, width):
    """NMOS and PMOS device bands of a row cell `width` nm wide, in its own frame."""
    row = template.row
    return [("n", db.Box(0, nm(row["nmos_floor"]), width, nm(row["nmos_ceiling"]))),
            ("p", db.Box(0, nm(row["pmos_floor"]), width, nm(row["pmos_ceiling"])))]


def ties(rules, template, sizing):
    """Contacted ptap1 and ntap1 of the drawn tap cell, in its own frame, and its width."""
    canvas = draw(TAP, rules, template, sizing)

    def region(layer):
        return db.Region(canvas.cell.shapes(canvas.layer_index[layer]))

    activ, contacts = region("Activ"), region("Cont")
    found = {
        "n": ((activ & region("pSD")) - region("NWell")).merged().interacting(contacts),
        "p": ((activ & region("NWell")) - region("pSD")).merged().interacting(contacts),
    }
    result = []
    for kind, pieces in found.items():
        if pieces.is_empty():
            raise TapError(f"{TAP}: no contacted {'ptap1' if kind == 'n' else 'ntap1'}")
        result += [(kind, polygon.bbox()) for polygon in pieces.each()]
    return result, canvas.width


def vss_join(rules, template, sizing):
    """Via1 on the VSS rail under the VSUB pin, and Metal2 from it up the pin, in the tap's frame.

    The block joins VSUB to VSS with these shapes ({layer: box}); the library's tap never does.
    The via stands on the rail's inner half, so no shape crosses the tap's outline: detailed
    placement refuses a cell with Metal1 pins under a neighbour's special wire.
    """
    canvas = draw(TAP, rules, template, sizing)
    pins = db.Region(canvas.cell.shapes(canvas.layer_index["Metal2.pin"]))
    if pins.count() != 1:
        raise TapError(f"{TAP}: {pins.count()} Metal2 pin shapes, expected the VSUB pin alone")
    pin = pins.bbox()
    half = canvas.rule("via1_size") // 2
    side1 = half + canvas.rule("metal1_via1_enclosure")
    cap1 = half + canvas.rule("metal1_via1_endcap")
    side2 = max(half + canvas.rule("metal2_via1_enclosure"), pin.width() // 2)
    cap2 = half + canvas.rule("metal2_via1_endcap")
    y = max(cap1, cap2)
    if y - half >= canvas.row("rail_width") // 2:
        raise TapError(f"{TAP}: a Via1 inside the outline does not meet the VSS rail")
    x = pin.center().x
    return {
        "Via1": db.Box(x - half, y - half, x + half, y + half),
        "Metal1": db.Box(x - side1, y - cap1, x + side1, y + cap1),
        "Metal2": db.Box(x - side2, y - cap2, x + side2, pin.top),
    }


def placed(box, orient, x, y, width, height):
    """A box of a cell's frame, in the block, for a DEF orientation."""
    if orient not in ORIENTS:
        raise TapError(f"orientation {orient} is not one a row cell takes")
    left, right = box.left, box.right
    bottom, top = box.bottom, box.top
    if orient in ("FN", "S"):
        left, right = width - box.right, width - box.left
    if orient in ("FS", "S"):
        bottom, top = height - box.top, height - box.bottom
    return db.Box(x + left, y + bottom, x + right, y + top)


def vdd_rail(orient, y, height):
    return y + height if orient in ("N", "FN") else y


# the judgement

def farthest(band, near, grid):
    """Largest distance (nm) from a point of the band to the nearest box, and where it lies.

    The band is sampled on the manufacturing grid and at its edges, so the figure is
    short of the exact one by at most 0.71 grid steps.
    """
    if not near:
        return None, (band.left, band.bottom)
    xs = numpy.union1d(numpy.arange(band.left, band.right, grid, dtype=float), [band.right])
    ys = numpy.union1d(numpy.arange(band.bottom, band.top, grid, dtype=float), [band.top])
    least = None
    for box in near:
        dx = numpy.maximum(numpy.maximum(box.left - xs, xs - box.right), 0.0)
        dy = numpy.maximum(numpy.maximum(box.bottom - ys, ys - box.top), 0.0)
        squared = dy[:, None] ** 2 + dx[None, :] ** 2
        least = squared if least is None else numpy.minimum(least, squared)
    index = numpy.unravel_index(numpy.argmax(least), least.shape)
    return float(numpy.sqrt(least[index])), (int(xs[index[1]]), int(ys[index[0]]))


def judge(measured, taps, limit_um, grid_nm):
    """Worst reach per kind over every band, and a line for each band past the limit.

    A PMOS band counts only ntap1 on its own VDD rail, whose NWell it shares; an NMOS
    band counts every ptap1.
    """
    limit = nm(limit_um)
    worst, where, problems = {"n": 0.0, "p": 0.0}, {"n": None, "p": None}, []
    for band in measured:
        box = band.box
        window = db.Box(box.left - limit, box.bottom - limit, box.right + limit, box.top + limit)
        near = [tie.box for tie in taps
                if tie.kind == band.kind and tie.box.overlaps(window)
                and (band.kind == "n" or tie.rail == band.rail)]
        distance, point = farthest(box, near, grid_nm)
        name = "NMOS" if band.kind == "n" else "PMOS"
        if distance is None:
            problems.append(f"{band.owner}: {name} band has no {'ptap1' if band.kind == 'n' else 'ntap1'} "
                            f"within {limit_um:g} um")
            worst[band.kind] = float("inf")
            where[band.kind] = band.owner
            continue
        if distance > worst[band.kind]:
            worst[band.kind], where[band.kind] = distance, band.owner
        if distance > limit:
            problems.append(f"{band.owner}: {name} point at ({point[0] / 1000:.3f}, {point[1] / 1000:.3f}) um "
                            f"lies {distance / 1000:.3f} um from the nearest tie, more than {limit_um:g} um")
    return Reach(worst, where, problems)


# reading a DEF

DEF_UNITS = re.compile(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;")
DEF_ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1"
                     r"\s+STEP\s+(\d+)\s+0\s*;", re.M)
DEF_COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)((?:\s+\+\s+[^;]*?)?)\s*;")
DEF_PLACE = re.compile(r"\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x: int
    y: int
    orient: str


def read_def(text):
    """Rows (name, x, y, length) and placed instances of a DEF, in nm."""
    units = DEF_UNITS.search(text)
    if not units:
        raise TapError("the DEF has no UNITS DISTANCE MICRONS")
    scale = int(units.group(1))
    if 1000 % scale and scale % 1000:
        raise TapError(f"the DEF's {scale} units per micron are not a whole number of nm")

    def to_nm(value):
        return int(value) * 1000 // scale

    rows = [(name, to_nm(x), to_nm(y), to_nm(int(count) * int(step)))
            for name, _site, x, y, _orient, count, step in DEF_ROW.findall(text)]
    if not rows:
        raise TapError("the DEF has no ROW statements")
    if not re.search(r"^\s*COMPONENTS\s+\d+\s*;", text, re.M) or "END COMPONENTS" not in text:
        raise TapError("the DEF has no COMPONENTS section")
    section = re.split(r"^\s*COMPONENTS\s+\d+\s*;", text, maxsplit=1, flags=re.M)[1].split("END COMPONENTS")[0]
    instances = []
    for name, master, options in DEF_COMPONENT.findall(section):
        found = DEF_PLACE.search(options)
        if not found:
            raise TapError(f"{name} ({master}) has no placement in the DEF")
        instances.append(Instance(name, master, to_nm(found.group(1)), to_nm(found.group(2)), found.group(3)))
    return rows, instances


def read_def_file(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise TapError(f"no DEF at {path}") from None


def shapes_of(instances, sizes, measured, tap_ties, template):
    """Placed device bands of the measured masters and placed ties of every tap."""
    height = nm(template.site_height)
    found_bands, found_ties = [], []
    for inst in instances:
        if inst.master != TAP and inst.master not in measured:
            continue
        if inst.master not in sizes:
            raise TapError(f"no size for {inst.master} ({inst.name})")
        width = nm(sizes[inst.master][0])
        rail = vdd_rail(inst.orient, inst.y, height)
        if inst.master == TAP:
            found_ties += [Shape(kind, placed(box, inst.orient, inst.x, inst.y, width, height), rail, inst.name)
                           for kind, box in tap_ties]
        else:
            found_bands += [Shape(kind, placed(box, inst.orient, inst.x, inst.y, width, height), rail,
                                  f"{inst.name} ({inst.master})")
                            for kind, box in bands(template, width)]
    return found_bands, found_ties


def check_def(text, sizes, measured, tap_ties, template, limit_um, grid_nm):
    """The reach of every measured cell in a placed DEF, with its tap count and measured instances per master.

    A DEF with no tap or no measured cell fails.
    """
    _rows, instances = read_def(text)
    found_bands, found_ties = shapes_of(instances, sizes, measured, tap_ties, template)
    if not found_ties:
        raise TapError(f"the DEF holds no {TAP}")
    if not found_bands:
        raise TapError("the DEF holds none of the cells to measure")
    reach = judge(found_bands, found_ties, limit_um, grid_nm)
    return replace(reach, taps=sum(1 for inst in instances if inst.master == TAP),
                   measured=dict(Counter(inst.master for inst in instances if inst.master in measured)))


def empty_sites(text, sizes):
    """Row spans (row name, from um, to um) that no placed instance covers."""
    rows, instances = read_def(text)
    spans = {}
    for inst in instances:
        if inst.master not in sizes:
            raise TapError(f"no size for {inst.master} ({inst.name})")
        spans.setdefault(inst.y, []).append((inst.x, inst.x + nm(sizes[inst.master][0])))
    gaps = []
    for name, x0, y, length in rows:
        at = x0
        for left, right in sorted(spans.get(y, [])):
            if left > at:
                gaps.append((name, at / 1000, left / 1000))
            at = max(at, right)
        if at < x0 + length:
            gaps.append((name, at / 1000, (x0 + length) / 1000))
    return gaps


# tap columns of the block

def columns(rows, sites, interior, end, tap_sites):
    """Tap sites of every row, from the bottom, as flow/block/tapcell.tcl places them.

    The first and last rows have a rail with no neighbour and take the end pitch. The
    rows between take the interior pitch, every other one offset by half of it, so the
    taps of two rows that share a rail alternate along it. A row also takes a tap flush
    with its right end, unless the row across its VSS rail already has one there: the
    two taps' VSUB vias would face each other on that rail closer than V1.b allows.
    The top row must then have its VSS rail on top, so the row count is even.
    """
    if rows % 2:
        raise TapError(f"{rows} rows: the tap columns need an even row count")
    found = []
    for index in range(rows):
        if index in (0, rows - 1):
            pitch, start = end, 0
        else:
            pitch, start = interior, (index % 2) * (interior // 2)
        found.append(list(range(start, sites - tap_sites + 1, pitch)))
    last = sites - tap_sites
    for parity in (0, 1):
        for index in range(parity, rows, 2):
            across = index - 1 if index % 2 == 0 else index + 1
            if last in found[index] or (0 <= across < rows and last in found[across]):
                continue
            found[index].append(last)
    return found


def model(rows, sites, interior, end, template, tap_ties, tap_width):
    """Bands along whole rows and taps in their columns, rows flipped in turn as in a block."""
    site, height = nm(template.site_width), nm(template.site_height)
    tap_sites = tap_width // site
    found_bands, found_ties = [], []
    for index, row_columns in enumerate(columns(rows, sites, interior, end, tap_sites)):
        orient, y = ("N" if index % 2 == 0 else "FS"), index * height
        rail = vdd_rail(orient, y, height)
        found_bands += [Shape(kind, placed(box, orient, 0, y, sites * site, height), rail, f"row {index}")
                        for kind, box in bands(template, sites * site)]
        for column in row_columns:
            found_ties += [Shape(kind, placed(box, orient, column * site, y, tap_width, height), rail, "tap")
                           for kind, box in tap_ties]
    return found_bands, found_ties


def widest_pitch(passes, low, high):
    """The largest pitch in [low, high] for which passes() holds, by bisection."""
    if not passes(low):
        raise TapError(f"no tap pitch of {low} sites or more holds the reach")
    while low < high:
        middle = (low + high + 1) // 2
        if passes(middle):
            low = middle
        else:
            high = middle - 1
    return low


def plan(template, tap_ties, tap_width, limit_um, grid_nm):
    """Widest end and interior pitches (sites) whose model holds the reach in every row."""
    site = nm(template.site_width)
    tap_sites = tap_width // site
    reach_sites = nm(limit_um) // site

    def holds(rows, interior, end):
        sites = 3 * max(interior, end) + tap_sites + 1
        found_bands, found_ties = model(rows, sites, interior, end, template, tap_ties, tap_width)
        return not judge(found_bands, found_ties, limit_um, grid_nm).problems

    end = widest_pitch(lambda pitch: holds(2, pitch, pitch), tap_sites + 1, 2 * reach_sites + tap_sites)
    interior = widest_pitch(lambda pitch: holds(4, pitch, end), end, 4 * reach_sites + tap_sites)
    return interior, end
