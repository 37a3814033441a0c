import pytest

from atslice.characterise.spice import Corner
from atslice.liberty import LibertyError, library_text, read
from atslice.tables import ROOT
from atslice.verilog import model_text, module_text
from test_liberty import xor_result
from test_sequential import flop_result


def written(tmp_path, result):
    path = tmp_path / "tt.lib"
    path.write_text(library_text(Corner("tt", "tt", 1.2, 25, "typ", "typ"), [result], {"atslice_xor2_1": 14.5}))
    library = read(path)
    return library, library.find("cell")[0]


def three_by_three():
    result = xor_result()
    result["slews"], result["loads"] = [0.02, 0.05, 0.1], [0.005, 0.01, 0.02]
    for arc in result["arcs"]:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
            arc[name] = [[0.1 + 0.01 * i + 0.001 * j + (0.05 if name == "cell_fall" else 0)
                          for j in range(3)] for i in range(3)]
    return result


def test_paths_take_each_state_and_the_default(tmp_path):
    library, cell = written(tmp_path, three_by_three())
    text = module_text("atslice_xor2_1", library, cell)
    assert "    if (!B) (A => X) = (0.122, 0.172);" in text
    assert "    ifnone (A => X) = (0.122, 0.172);" in text
    assert "slew 0.1 ns, load 20 fF" in text and "assign X = A ^ B;" in text


def test_timing_from_a_pin_that_is_not_an_input_fails(tmp_path):
    library, cell = written(tmp_path, three_by_three())
    pin = [pin for pin in cell.find("pin") if pin.args == ["X"]][0]
    pin.find("timing")[0].attributes["related_pin"] = "C"
    with pytest.raises(LibertyError, match="not an input"):
        module_text("atslice_xor2_1", library, cell)


def test_tables_without_a_centre_fail(tmp_path):
    library, cell = written(tmp_path, xor_result())
    with pytest.raises(LibertyError, match="no centre point"):
        module_text("atslice_xor2_1", library, cell)


# --- hand-written models ---

def flop_library(tmp_path, damage=None):
    result = flop_result(3)
    if damage:
        damage(result)
    path = tmp_path / "flop.lib"
    path.write_text(library_text(Corner("tt", "tt", 1.2, 25, "typ", "typ"), [result], {"atslice_tsdff_1": 94.35}))
    library = read(path)
    return library, {group.args[0]: group for group in library.find("cell")}


def test_model_gets_the_writer_line_after_its_title(tmp_path):
    library, groups = flop_library(tmp_path)
    text = model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, groups)
    lines = text.splitlines()
    assert lines[0].startswith("// atslice_tsdff_1:")
    assert lines[1].startswith("// Written by atslice.verilog from cells/atslice_tsdff_1.v")
    assert lines[-1] == "endmodule" and "  endspecify" in lines


def test_model_takes_delays_and_limits_from_the_tables(tmp_path):
    library, groups = flop_library(tmp_path)
    text = model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, groups)
    # delays at the tables' centre (2, 2); limits the larger of rise and fall at the middle (1, 1)
    assert "    (CK => Q) = (0.640, 0.560);" in text
    assert "    $setup(DP, posedge CK, 0.195);" in text and "    $hold(posedge CK, DN, 0.195);" in text
    assert "    $width(posedge CK, 0.300);" in text and "    $width(negedge CK, 0.350);" in text


@pytest.mark.parametrize("text,message", [("module x;\nendmodule\n", "does not begin"),
                                          ("// atslice_tsdff_1: flop\nmodule x;\n", "no endmodule")])
def test_garbled_model_fails(tmp_path, text, message):
    library, groups = flop_library(tmp_path)
    source = tmp_path / "model.v"
    source.write_text(text)
    with pytest.raises(LibertyError, match=message):
        model_text("atslice_tsdff_1", source, library, groups)


def test_model_of_a_cell_missing_from_the_liberty_fails(tmp_path):
    library, _ = flop_library(tmp_path)
    with pytest.raises(LibertyError, match="no cell atslice_tsdff_1"):
        model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, {})


def test_limit_without_its_fall_table_fails(tmp_path):
    library, groups = flop_library(tmp_path)
    pin = [pin for pin in groups["atslice_tsdff_1"].find("pin") if pin.args == ["DN"]][0]
    timing = pin.find("timing")[1]
    timing.groups = [group for group in timing.groups if group.kind != "fall_constraint"]
    with pytest.raises(LibertyError, match="hold_rising of DN lacks a rise or fall table"):
        model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, groups)


@pytest.mark.parametrize("swap", [False, True])
def test_limit_is_the_larger_edge_in_either_order(tmp_path, swap):
    def damage(result):
        for item in result["constraints"]:
            if swap:
                item["rise"], item["fall"] = item["fall"], item["rise"]

    library, groups = flop_library(tmp_path, damage)
    text = model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, groups)
    assert "    $setup(DN, posedge CK, 0.195);" in text
