"""The routed block: its input check, its report reader, its slack, its taps and a hand sum of its worst path."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from atslice import block, taps
from atslice.liberty import axes, read, values_of
from atslice.tables import ROOT

SUMMARY = ROOT / "build" / "block" / "summary.json"
STA = ROOT / "build" / "block" / "sta.txt"
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2" / "lib"

GOOD = """\
[INFO ORD-0030] Using 1 thread(s).
atslice: slack ss setup 2.2405
atslice: slack ss hold 0.4956
atslice: slack tt setup 3.2977
atslice: slack tt hold 0.3143
atslice: cell atslice_maj3_1 8
atslice: cell sg13g2_fill_2 383
atslice: core 60.48 60.48
atslice: path ss setup
"""


# --- make block stops on a missing input, naming it ---

def views_without(tmp_path, missing):
    """A views folder holding every file the flow reads (empty), except one."""
    views = tmp_path / "views"
    for cell in block.row_cells():
        for kind in ("lef", "gds"):
            (views / kind).mkdir(parents=True, exist_ok=True)
            (views / kind / f"{cell}.{kind}").write_text("")
    for libs in block.our_libs(views).values():
        for lib in libs:
            lib.parent.mkdir(parents=True, exist_ok=True)
            lib.write_text("")
    netlist = tmp_path / "atslice_block.v"
    netlist.write_text("")
    gone = {"Liberty": views / "lib" / "atslice_ss_1p08V_125C.lib",
            "LEF": views / "lef" / "atslice_maj3_1.lef",
            "netlist": netlist}[missing]
    gone.unlink()
    return views, netlist, gone


@pytest.mark.parametrize("missing", ["Liberty", "LEF", "netlist"])
def test_make_block_names_a_missing_input(tmp_path, missing):
    views, netlist, gone = views_without(tmp_path, missing)
    done = subprocess.run(["make", "-o", "liberty", "block", f"BLOCK_VIEWS={views}",
                           f"BLOCK_NETLIST={netlist}", f"PYTHON={sys.executable}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert f"missing {missing}: {gone}" in done.stderr
    assert not (tmp_path / "results").exists()


def test_check_inputs_passes_when_all_are_there(tmp_path):
    views, netlist, gone = views_without(tmp_path, "netlist")
    gone.write_text("")
    block.check_inputs(views, netlist, Path(os.environ["FLOW_HOME"]))


# --- the report reader ---

def test_report_is_read():
    slack, cells, core = block.parse_report(GOOD)
    assert slack["ss"] == {"setup": 2.2405, "hold": 0.4956}
    assert slack["tt"]["hold"] == 0.3143
    assert cells == {"atslice_maj3_1": 8, "sg13g2_fill_2": 383}
    assert core == (60.48, 60.48)


@pytest.mark.parametrize("line", ["atslice: slack ss setup", "atslice: slack ss hold abc",
                                  "atslice: slack ff setup 1.0", "atslice: cell x 1.5",
                                  "atslice: core 60", "atslice: weather fine"])
def test_garbled_report_line_fails(line):
    with pytest.raises(block.BlockError, match="not understood"):
        block.parse_report(GOOD + line + "\n")


@pytest.mark.parametrize("drop", ["atslice: slack tt hold", "atslice: core", "atslice: cell"])
def test_report_missing_a_section_fails(drop):
    text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith(drop))
    with pytest.raises(block.BlockError):
        block.parse_report(text)


def test_empty_report_fails():
    with pytest.raises(block.BlockError):
        block.parse_report("")


ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 17th optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_route_violations_are_the_last_count():
    assert block.route_violations(ROUTE_LOG) == 0
    assert block.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


@pytest.mark.parametrize("text", ["", ROUTE_LOG.replace("DRT-0199", "DRT-0198"),
                                  ROUTE_LOG.replace("= 11.", "= many.").replace("= 0.", "= none.")])
def test_route_log_without_a_count_fails(text):
    with pytest.raises(block.BlockError, match="no violation count"):
        block.route_violations(text)


def test_cell_areas_from_lef(tmp_path):
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO one\n  SIZE 0.96 BY 3.78 ;\nEND one\nMACRO two\n  SIZE 3.84 BY 3.78 ;\nEND two\n")
    areas = block.cell_areas([lef])
    assert areas["one"] == pytest.approx(3.6288)
    assert areas["two"] == pytest.approx(14.5152)


# --- the routed block as built ---

def summary():
    if not SUMMARY.is_file():
        pytest.fail(f"{SUMMARY} is missing: run make block")
    return json.loads(SUMMARY.read_text())


PENDING_CELLS = block.routed_pending()


@pytest.mark.parametrize("cell", [cell for cell in block.row_cells() if cell not in PENDING_CELLS])
def test_block_holds_every_row_cell(cell):
    found = summary()
    assert cell not in found["missing_row_cells"]
    assert found["cells"].get(cell, 0) >= 1


@pytest.mark.parametrize("cell", sorted(PENDING_CELLS))
def test_cell_left_out_of_the_block_is_on_the_pending_list(cell):
    assert cell in summary()["pending_row_cells"]


def test_pending_routed_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("atslice:routed:uses/cell_a  not placed yet\natslice:drc:cell_b  a reason\n"
                    "other:routed:uses/cell_c  another design\natslice:routed:drc/cell_e  not a use\n"
                    "plan:cell:cell_d  not drawn\n\n")
    assert block.routed_pending(path) == {"cell_a": "not placed yet"}


def test_pending_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("atslice:routed:uses/cell_a  a reason\natslice:routed:uses/cell_b\n")
    with pytest.raises(block.BlockError, match="pending:2: row atslice:routed:uses/cell_b has no reason"):
        block.routed_pending(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no pending list"):
        block.routed_pending(tmp_path / "pending")


def test_routed_without_violations():
    assert summary()["route_violations"] == 0


@pytest.mark.parametrize("corner", block.CORNERS)
@pytest.mark.parametrize("check", block.CHECKS)
def test_slack_not_negative(corner, check):
    assert summary()["slack_ns"][corner][check] >= 0


# --- the ss setup path summed by hand from the Liberty tables ---

STAGE = re.compile(r"^\s*(?:(?P<cap>[\d.]+)\s+)?(?P<slew>[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>[\d.]+)\s+"
                   r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>\w+)\)$")


def worst_register_path(text, corner):
    """Stages (pin, cell, edge, slew, cap, delay) of the clk group's path at a corner."""
    section = text.split(f"atslice: path {corner} setup")[1].split("atslice: path")[0]
    paths = [part for part in section.split("Startpoint:") if "Path Group: clk" in part]
    if len(paths) != 1:
        pytest.fail(f"{len(paths)} clk paths at {corner} in the timing report")
    launch = paths[0].split("data arrival time")[0]
    stages = []
    for line in launch.splitlines():
        found = STAGE.match(line)
        if found:
            stages.append(found.groupdict())
    return stages


def extrapolated(index_1, index_2, table, x, y):
    """Bilinear in each table cell, linear past the ends, as OpenSTA does."""
    def bracket(axis, value):
        k = max(0, min(len(axis) - 2, sum(1 for a in axis if a <= value) - 1))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])
    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def table_delay(libraries, cell, related, output, edge, slew, load):
    """The slowest of a cell's timing groups from related to output at that slew and load."""
    kind = "cell_rise" if edge == "^" else "cell_fall"
    for library in libraries:
        for group in library.find("cell"):
            if group.args != [cell]:
                continue
            values = []
            for pin in group.find("pin"):
                if pin.args != [output]:
                    continue
                for timing in pin.find("timing"):
                    if timing.attributes.get("related_pin") != related:
                        continue
                    for table in timing.find(kind):
                        index_1, index_2 = axes(library, table)
                        values.append(extrapolated(index_1, index_2, values_of(table), slew, load))
            if not values:
                pytest.fail(f"no {kind} from {related} to {output} in {cell}")
            return max(values)
    pytest.fail(f"no cell {cell} in the Liberty files")


def test_ss_setup_path_agrees_with_a_sum_of_table_delays():
    """Each stage of the worst ss register path again, from the tables at its input slew and load."""
    if not STA.is_file():
        pytest.fail(f"{STA} is missing: run make block")
    libraries = [read(KIT_LIB / block.KIT_LIBS["ss"]), read(ROOT / "build" / "lib" / "atslice_ss_1p08V_125C.lib")]
    stages = worst_register_path(STA.read_text(), "ss")
    # from the launching register's clock pin to the capturing register's D pin
    start = next(k for k, stage in enumerate(stages) if stage["pin"].endswith("/CLK"))
    path = stages[start:]
    by_table, reported = 0.0, 0.0
    for before, stage in zip(path, path[1:]):
        if stage["cap"] is None:
            # an input pin: the wire's delay, taken as reported
            continue
        instance, output = stage["pin"].rsplit("/", 1)
        source = before if before["pin"].startswith(instance + "/") else None
        assert source is not None, f"no input pin of {instance} before {stage['pin']}"
        related = source["pin"].rsplit("/", 1)[1]
        by_table += table_delay(libraries, stage["cell"], related, output, stage["edge"],
                                float(source["slew"]), float(stage["cap"]))
        reported += float(stage["delay"])
    assert len([stage for stage in path if stage["cap"] is not None]) >= 9
    # within 0.3%: our cells are balanced, so taking the other edge moves the sum by only
    # about 0.5%, and that must show
    assert by_table == pytest.approx(reported, rel=0.003)


# --- taps in the routed block ---

def routed_def():
    final = block.results(ROOT / "build" / "block") / "6_final.def"
    if not final.is_file():
        pytest.fail(f"{final} is missing: run make block")
    return final.read_text()


def test_routed_block_within_tap_reach():
    tap_ties, _pitches, _join = block.tap_plan()
    reach, count = block.check_taps(routed_def(), ROOT / "build", tap_ties)
    assert reach.problems == []
    assert count == summary()["taps"]["count"]


def test_routed_rows_are_filled():
    # one NWell runs along each VDD rail only where every site holds a cell
    sizes = block.cell_sizes([ROOT / "build" / "lef" / f"{cell}.lef" for cell in block.row_cells()]
                             + [KIT_LIB.parent / "lef" / "sg13g2_stdcell.lef"])
    assert taps.empty_sites(routed_def(), sizes) == []


def test_utilisation_agrees_with_openroad():
    """Our utilisation (LEF sizes of the non-fill cells over the core) against report_design_area."""
    final = block.logs(ROOT / "build" / "block") / "6_report.log"
    if not final.is_file():
        pytest.fail(f"{final} is missing: run make block")
    found = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", final.read_text())
    assert found, f"no design area in {final}"
    area = float(found[-1][0])
    figures = summary()
    assert figures["utilisation"] * figures["core_area_um2"] == pytest.approx(area, abs=1.0)


def test_row_cells_leave_out_a_cell_not_drawn(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('[library]\ncells = ["one", "two", "three"]\n\n[[cell]]\nname = "two"\nlayout = ""\n\n'
                      '[[cell]]\nname = "three"\nports = "A"\n')
    assert block.row_cells(config) == ["one", "three"]
