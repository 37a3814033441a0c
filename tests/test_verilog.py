import pytest

from atslice.characterise.spice import Corner
from atslice.liberty import LibertyError, library_text, read
from atslice.tables import ROOT
from atslice.verilog import model_text, module_text
from test_liberty import xor_result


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

def test_model_gets_the_writer_line_after_its_title(tmp_path):
    library, _ = written(tmp_path, three_by_three())
    text = model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, {})
    lines = text.splitlines()
    assert lines[0].startswith("// atslice_tsdff_1:")
    assert lines[1].startswith("// Written by atslice.verilog from cells/atslice_tsdff_1.v")
    assert "endmodule" in lines


@pytest.mark.parametrize("text,message", [("module x;\nendmodule\n", "does not begin"),
                                          ("// atslice_tsdff_1: flop\nmodule x;\n", "no endmodule")])
def test_garbled_model_fails(tmp_path, text, message):
    library, _ = written(tmp_path, three_by_three())
    source = tmp_path / "model.v"
    source.write_text(text)
    with pytest.raises(LibertyError, match=message):
        model_text("atslice_tsdff_1", source, library, {})


def test_model_of_a_cell_with_timing_fails_until_it_takes_the_timing(tmp_path):
    library, cell = written(tmp_path, three_by_three())
    with pytest.raises(LibertyError, match="does not take yet"):
        model_text("atslice_tsdff_1", ROOT / "cells" / "atslice_tsdff_1.v", library, {"atslice_tsdff_1": cell})
