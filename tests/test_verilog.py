import pytest

from atslice.characterise.spice import Corner
from atslice.liberty import LibertyError, library_text, read
from atslice.verilog import module_text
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
