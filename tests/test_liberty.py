import copy
import json

import pytest

from atslice.characterise.spice import Corner
from atslice.liberty import (LibertyError, check_tables, library_text, load_result, read, slowest,
                             values_of)

SLEWS = [0.02, 0.2]
LOADS = [0.005, 0.04]
TT = Corner("tt", "tt", 1.2, 25, "typ", "typ")


def table(value):
    return [[value, value * 1.5], [value * 1.2, value * 2]]


def state(when, sense, rise, fall):
    return {"input": "A", "output": "X", "when": when, "sdf_cond": when, "sense": sense,
            "state": {}, "cell_rise": table(rise), "cell_fall": table(fall),
            "rise_transition": table(rise / 2), "fall_transition": table(fall / 2),
            "rise_energy": table(0.003), "fall_energy": table(0.004),
            "capacitance": {"rise": 0.004, "fall": 0.005}}


def xor_result():
    return {"cell": "atslice_xor2_1", "corner": "tt", "vdd": 1.2, "temp": 25, "slews": SLEWS, "loads": LOADS,
            "arcs": [state("!B", "positive_unate", 0.2, 0.21), state("B", "negative_unate", 0.18, 0.19),
                     {**state("!A", "positive_unate", 0.2, 0.2), "input": "B"},
                     {**state("A", "negative_unate", 0.2, 0.2), "input": "B"}],
            "leakage": [{"vector": {"A": a, "B": b}, "power_pw": 100.0 + a + b} for a in (0, 1) for b in (0, 1)]}


@pytest.mark.parametrize("order", [0, 1])
def test_default_group_takes_the_slower_state_in_either_order(order):
    fast, slow = state("!B", "positive_unate", 0.1, 0.3), state("B", "negative_unate", 0.2, 0.15)
    states = [fast, slow] if order == 0 else [slow, fast]
    merged = slowest(states, SLEWS, LOADS)
    assert merged["cell_rise"] == slow["cell_rise"] and merged["rise_transition"] == slow["rise_transition"]
    assert merged["cell_fall"] == fast["cell_fall"] and merged["fall_transition"] == fast["fall_transition"]
    assert merged["sense"] == "non_unate"


def test_written_library_reads_back(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(library_text(TT, [xor_result()], {"atslice_xor2_1": 14.5152}))
    library = read(path)
    cell = library.find("cell")[0]
    assert cell.args == ["atslice_xor2_1"] and float(cell.attributes["area"]) == pytest.approx(14.5152)
    pin = [pin for pin in cell.find("pin") if pin.args == ["X"]][0]
    whens = [timing.attributes.get("when") for timing in pin.find("timing")]
    assert whens == ["!B", "B", None, "!A", "A", None]
    first = pin.find("timing")[0]
    assert values_of([g for g in first.groups if g.kind == "cell_fall"][0]) == table(0.21)


def test_wrong_corner_is_refused():
    result = xor_result()
    result["vdd"] = 1.08
    with pytest.raises(LibertyError, match="not at corner tt"):
        library_text(TT, [result], {"atslice_xor2_1": 14.5152})


def test_missing_table_fails():
    result = xor_result()
    del result["arcs"][0]["cell_fall"]
    with pytest.raises(LibertyError, match="table cell_fall is missing"):
        check_tables(result, result["arcs"][0])


def test_short_table_fails():
    result = xor_result()
    result["arcs"][1]["rise_transition"] = [[0.1, 0.2]]
    with pytest.raises(LibertyError, match="rise_transition is missing or not 2 by 2"):
        check_tables(result, result["arcs"][1])


def test_non_positive_delay_fails():
    result = xor_result()
    result["arcs"][0]["cell_rise"][0][0] = 0.0
    with pytest.raises(LibertyError, match="not positive"):
        check_tables(result, result["arcs"][0])


def test_missing_leakage_state_fails():
    result = xor_result()
    result["leakage"].pop()
    with pytest.raises(LibertyError, match="3 leakage states, expected 4"):
        library_text(TT, [result], {"atslice_xor2_1": 14.5152})


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(LibertyError, match="no characterisation result"):
        load_result(tmp_path, "atslice_xor2_1", "tt")
    (tmp_path / "atslice_xor2_1.tt.json").write_text('{"cell": ')
    with pytest.raises(LibertyError, match="not readable"):
        load_result(tmp_path, "atslice_xor2_1", "tt")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        read(tmp_path / "none.lib")


@pytest.mark.parametrize("garbled", [
    "library (x) { area : 1 }",
    "library (x) { cell (a) { area : 1; }",
    "library (x) { area : ; }",
    "library (x) { values (\"1, 2\" ; }",
    "library (x) { area : 1; } }",
    "library (x) { a = 1; }",
])
def test_garbled_liberty_fails(tmp_path, garbled):
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(LibertyError):
        read(path)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.lib"
    path.write_text('library (x) { cell (c) { t () { values ("1, x"); } } }')
    group = read(path).find("cell")[0].groups[0]
    with pytest.raises(LibertyError, match="unreadable value"):
        values_of(group)
