import re

import pytest

from atslice import qn_load
from atslice.characterise.spice import SimulationError, load_corners, netlist
from atslice.liberty import LibertyError, library_name, read
from atslice.tables import ROOT
from test_compare import written
from test_sequential import flop_result

CORNERS = load_corners()


def row(error):
    return qn_load.Row(qn_load.Case(0.005, 0.04, 1), 400.0, 380.0, error)


# error against the Liberty

def test_within_two_ps_counts_as_no_error():
    assert qn_load.error_pct(402.0, 400.0) == 0.0
    assert qn_load.error_pct(398.0, 400.0) == 0.0


@pytest.mark.parametrize("found", [402.02, 397.98])
def test_just_past_two_ps_counts_in_percent(found):
    assert qn_load.error_pct(found, 400.0) == pytest.approx(0.505)


def test_non_positive_table_fails():
    with pytest.raises(LibertyError, match="CK to Q of 0 ps"):
        qn_load.error_pct(400.0, 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(order):
    rows = [row(3.0), row(7.5)]
    if order:
        rows.reverse()
    assert qn_load.worst(rows).error == 7.5


def test_no_case_fails():
    with pytest.raises(SimulationError, match="no case"):
        qn_load.worst([])


# reading the Liberty

def test_cases_take_the_qn_limit_and_both_edges(tmp_path):
    library = written(tmp_path, flop_result())
    found = qn_load.cases(qn_load.qn_limit(library))
    assert {(case.q_pf, case.qn_pf) for case in found} == {(0.005, 0.005), (0.005, 0.04), (0.04, 0.005), (0.04, 0.04)}
    assert sorted(case.new for case in found) == [0] * 4 + [1] * 4


def test_table_of_each_edge(tmp_path):
    library = written(tmp_path, flop_result())
    # cell_rise is 0.4 (1 + 0.1 i + 0.2 j) and cell_fall 0.35 (...) on slews 0.02, 0.2 and loads 0.005, 0.04
    u = (qn_load.CLOCK_SLEW_NS - 0.02) / (0.2 - 0.02)
    rise = qn_load.liberty_ps(library, qn_load.Case(0.04, 0.005, 1))
    fall = qn_load.liberty_ps(library, qn_load.Case(0.04, 0.005, 0))
    assert rise == pytest.approx(400 * (1 + 0.1 * u + 0.2))
    assert fall == pytest.approx(350 * (1 + 0.1 * u + 0.2))


@pytest.mark.parametrize("line, message", [("", "no max_capacitance"), ("max_capacitance : big;", "not a number"),
                                           ("max_capacitance : 0;", "is 0")])
def test_missing_or_garbled_qn_limit_fails(tmp_path, line, message):
    written(tmp_path, flop_result())
    path = tmp_path / "flop.lib"
    head, _, tail = path.read_text().partition("pin (QN)")
    tail = re.sub(r"max_capacitance : [^;]*;", line, tail, count=1)
    path.write_text(head + "pin (QN)" + tail)
    with pytest.raises(LibertyError, match=message):
        qn_load.qn_limit(read(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="Liberty file not found"):
        qn_load.main(["--corner", "tt", "--netlist", str(tmp_path / "cell.spice"), "--lib", str(tmp_path),
                      "--out", str(tmp_path / "run")])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SystemExit, match="no corner 'nokit'"):
        qn_load.main(["--corner", "nokit", "--out", str(tmp_path)])


def test_missing_header_fails(tmp_path):
    with pytest.raises(SystemExit, match="no model header"):
        qn_load.main(["--corner", "tt", "--netlist", str(tmp_path / "cell.spice"), "--header",
                      str(tmp_path / "none.spice"), "--out", str(tmp_path)])


def test_output_that_never_switches_fails(tmp_path):
    dead = tmp_path / "dead.spice"
    dead.write_text(".subckt atslice_tsdff_1 DP DN CK Q QN VDD VSS VSUB\nrq Q VSS 1k\nrqn QN VDD 1k\n.ends\n")
    with pytest.raises(SimulationError, match="ck_q"):
        qn_load.simulate(qn_load.Case(0.005, 0.005, 1), CORNERS["tt"], dead, tmp_path / "run")


# second simulation: with QN open the bench is the characteriser's own arc, so it must
# give the Liberty's CK to Q within 1%, edge by edge (rise and fall lie 7% apart at tt)

@pytest.mark.parametrize("new", [1, 0])
def test_bench_with_qn_open_agrees_with_liberty(tmp_path, new):
    corner = CORNERS["tt"]
    library = read(ROOT / "build" / "lib" / f"{library_name(corner)}.lib")
    case = qn_load.Case(0.005, 0.0, new)
    found = qn_load.simulate(case, corner, netlist(qn_load.CELL), tmp_path / "run")
    assert found == pytest.approx(qn_load.liberty_ps(library, case), rel=0.01)
