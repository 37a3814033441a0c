"""The routed block: its input check, its report reader, its bench figures and hardened setup, its slack, its taps
and a hand sum of its worst path."""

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


# --- figures of our benches, as signoff sim prints them ---

DELAY_SS = """\
tsdly_delay ss: rise=1.0185e-09, fall=1.0183e-09, td_ns=1.0183..1.0185
row tsdly_td, missed: 1.018502 ns (at least 0.6, at most 0.95) at ss; 2 values from 1.0183 to 1.0185, 2 outside
row tsdly_td_ss, met: 1.018502 ns (at most 1.45) at ss; 2 values from 1.0183 to 1.0185
Not a sign-off. Extracted netlists; runs in build/signoff/atslice.sim.tsdly_delay/spec
"""

CAPTURE_TT = """\
tsdff_capture tt: q_zero=6.8725e-08..1.2, q_one=3.2585e-08..1.2, capture_ps=186.6..207.64
row tsdff_capture, missed: 207.642 ps (at most 100) at tt; 2 values from 186.6 to 207.64, 2 outside
Not a sign-off. Extracted netlists; runs in build/signoff/atslice.sim.tsdff_capture/spec
"""


def test_figure_is_the_greater_of_a_range():
    assert block.read_figure(DELAY_SS, "tsdly_delay", "ss", "td_ns") == 1.0185
    assert block.read_figure(CAPTURE_TT, "tsdff_capture", "tt", "capture_ps") == 207.64


def test_single_figure_is_read():
    assert block.read_figure("tsdly_delay tt: td_ns=0.64\n", "tsdly_delay", "tt", "td_ns") == 0.64


@pytest.mark.parametrize("text,message", [
    ("tsdff_capture tt: no line 'name = number' was printed\n", "printed no capture_ps"),
    (CAPTURE_TT.replace("capture_ps=186.6..207.64", "capture_ps=186.6..2O7.64"), "not a number"),
    (CAPTURE_TT.replace("capture_ps=186.6..207.64", "capture_ps=abc"), "not a number"),
    (CAPTURE_TT.replace("capture_ps=186.6..207.64", "capture_ps="), "not a number"),
    (CAPTURE_TT.replace("capture_ps=186.6..207.64", "capture_ps=nan"), "not a number"),
    (CAPTURE_TT.replace("capture_ps=186.6..207.64", "capture_ps=0..0"), "not a time"),
    (CAPTURE_TT.replace("capture_ps=186.6..207.64", "capture_ps=-5"), "not a time"),
    (CAPTURE_TT.replace("tsdff_capture tt:", "tsdff_capture ss:"), "0 result lines"),
    ("", "0 result lines"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.read_figure(text, "tsdff_capture", "tt", "capture_ps")


def test_exit_owed_to_a_missed_row_is_taken():
    block.check_sim_output(DELAY_SS, 1, "tsdly_delay", "ss")
    block.check_sim_output(CAPTURE_TT, 0, "tsdff_capture", "tt")


@pytest.mark.parametrize("text,returncode,message", [
    (DELAY_SS.replace("row tsdly_td, missed", "row tsdly_td, met"), 1, "failed"),
    ("tsdly_delay ss: atslice_tsdly_1 can't be extracted\n", 1, "failed"),
    (DELAY_SS + "Traceback (most recent call last):\n", 1, "not understood"),
    (DELAY_SS + "ngspice: error\n", 0, "not understood"),
])
def test_failed_or_unread_sim_fails(text, returncode, message):
    with pytest.raises(block.BlockError, match=message):
        block.check_sim_output(text, returncode, "tsdly_delay", "ss")


def test_block_stops_on_a_missing_figure_before_the_flow(tmp_path, monkeypatch, capsys):
    views, netlist, gone = views_without(tmp_path, "netlist")
    gone.write_text("")
    monkeypatch.setattr(block, "run_bench", lambda bench, corner: (f"{bench} {corner}: no line 'name = number' "
                                                                   "was printed\n", 0))
    monkeypatch.setattr(block, "run_flow", lambda *args: pytest.fail("the flow ran"))
    assert block.main(["--views", str(views), "--netlist", str(netlist), "--out", str(tmp_path / "out")]) == 1
    assert "printed no td_ns" in capsys.readouterr().err


# --- the hardened setup ---

def test_hardened_setup_by_hand():
    # TD 1.0 ns, C 0.3 ns: W = 1.0 - 0.3 = 0.7, H = 1.0 + 0.7 + 2 * 0.3 = 2.3 ns
    window, setup = block.hardened_setup(1.0, 0.3)
    assert window == pytest.approx(0.7)
    assert setup == pytest.approx(2.3)
    # plain slack 1.5 ns under a Liberty setup of 0.25 ns: 1.5 + 0.25 - 2.3 = -0.55 ns, met at 5.55 ns
    slacks = block.hardened_slacks([("reg/DP", "rise", 1.5, 0.25)], setup)
    assert slacks[("reg/DP", "rise")] == pytest.approx(-0.55)
    assert block.period_met(5.0, slacks[("reg/DP", "rise")]) == pytest.approx(5.55)


def test_capture_as_long_as_the_delay_fails():
    with pytest.raises(block.BlockError, match="no longer than the capture time"):
        block.hardened_setup(0.3, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    slacks = dict(list({"a/DP rise": 0.4, "b/DP fall": -0.2, "c/DP rise": 0.1}.items())[::order])
    assert block.worst(slacks) == ("b/DP fall", -0.2)


def test_worst_of_nothing_fails():
    with pytest.raises(block.BlockError):
        block.worst({})


RAILS = GOOD + """\
atslice: period 5.0000
atslice: dp ss sum_bit[0].reg_s/DP rise 2.0000 0.2500
atslice: dp ss sum_bit[0].reg_s/DP fall 1.8000 0.2000
atslice: dp ss sum_bit[1].reg_s/DP rise 1.9000 0.2500
atslice: dp ss sum_bit[1].reg_s/DP fall 2.1000 0.2500
atslice: dp tt sum_bit[0].reg_s/DP rise 3.0000 0.2500
atslice: dp tt sum_bit[0].reg_s/DP fall 3.1000 0.2500
atslice: dp tt sum_bit[1].reg_s/DP rise 2.9000 0.2500
atslice: dp tt sum_bit[1].reg_s/DP fall 3.2000 0.2500
"""
FIGURES = {"ss": {"delay": 1.0, "capture": 0.3}, "tt": {"delay": 0.65, "capture": 0.2}}


def test_setup_figures_by_hand():
    period, hardened, met = block.setup_figures(RAILS, FIGURES, 2)
    assert period == 5.0
    # ss: H = 2.3; 1.8 + 0.2 - 2.3 = -0.3 against 1.9 + 0.25 - 2.3 = -0.15
    assert hardened["ss"]["setup_ns"] == pytest.approx(2.3)
    assert hardened["ss"]["slack_ns"] == pytest.approx(-0.3)
    assert hardened["ss"]["at"] == "sum_bit[0].reg_s/DP fall"
    assert met["ss"] == {"setup": pytest.approx(5 - 2.2405), "hardened": pytest.approx(5.3)}
    # tt: W = 0.45, H = 0.65 + 0.45 + 0.4 = 1.5; 2.9 + 0.25 - 1.5 = 1.65
    assert hardened["tt"]["window_ns"] == pytest.approx(0.45)
    assert hardened["tt"]["slack_ns"] == pytest.approx(1.65)
    assert met["tt"] == {"setup": pytest.approx(5 - 3.2977), "hardened": pytest.approx(3.35)}


@pytest.mark.parametrize("spoil,message", [
    (lambda text: text.replace("atslice: period 5.0000\n", ""), "no clock period"),
    (lambda text: text.replace("rise 2.0000 0.2500", "rise 2.0000"), "not understood"),
    (lambda text: text.replace("rise 2.0000 0.2500", "rise 2.0000 abc"), "not understood"),
    (lambda text: text.replace("dp ss sum_bit[0].reg_s/DP fall", "dp ss sum_bit[0].reg_s/DP edge"), "not understood"),
    (lambda text: text.replace("atslice: dp tt sum_bit[1].reg_s/DP fall 3.2000 0.2500\n", ""), "3 DP checks on 2 pins at tt"),
])
def test_garbled_or_short_setup_checks_fail(spoil, message):
    with pytest.raises(block.BlockError, match=message):
        block.setup_figures(spoil(RAILS), FIGURES, 2)


def test_fewer_dp_checks_than_tsdff_fails():
    with pytest.raises(block.BlockError, match="block's 3 TSDFF need 6"):
        block.setup_figures(RAILS, FIGURES, 3)


def test_block_without_tsdff_fails():
    with pytest.raises(block.BlockError, match="holds no atslice_tsdff_1"):
        block.setup_figures(GOOD + "atslice: period 5.0000\n", FIGURES, 0)


# --- every cell of ours measured for tap reach ---

def test_tap_check_measures_tsdff_and_tsdly(tmp_path):
    # TSDFF in an interior row's 60-site gap, TSDLY in the row above, taps as tapcell.tcl puts them
    (tmp_path / "lef").symlink_to(ROOT / "lef")
    tap_ties, _pitches, _join = block.tap_plan()
    reach, count = block.check_taps((ROOT / "tests" / "cases" / "block_sum_bit.def").read_text(), tmp_path, tap_ties)
    assert reach.problems == []
    assert count == 15
    assert reach.measured == {"atslice_tsdff_1": 1, "atslice_tsdly_1": 1}


def test_cell_of_ours_left_unmeasured_is_found():
    cells = {"atslice_tsdff_1": 8, "atslice_tsdly_1": 8, "atslice_tap_1": 45, "sg13g2_dfrbpq_1": 18}
    assert block.unmeasured(cells, {"atslice_tsdff_1": 8, "atslice_tsdly_1": 8}) == {}
    assert block.unmeasured(cells, {"atslice_tsdly_1": 8}) == {"atslice_tsdff_1": (8, 0)}
    assert block.unmeasured(cells, {"atslice_tsdff_1": 7, "atslice_tsdly_1": 8}) == {"atslice_tsdff_1": (8, 7)}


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


def test_cells_left_out_of_the_block_are_on_the_pending_list():
    # none at present; a pending routed row then stands for a cell the block lacks
    found = summary()
    for cell in sorted(PENDING_CELLS):
        assert cell not in found["cells"], f"the block holds {cell}: its routed row must leave signoff/pending"
        assert cell in found["pending_row_cells"]
    assert not found["stale_pending_cells"]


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
