import pytest
import yaml

from atslice.tables import TableError, load_rules, load_sizing, load_template
from conftest import CASES


def rewrite(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


def test_project_tables_load():
    rules, template, sizing = load_rules(), load_template(), load_sizing()
    assert rules.kit == "ihp-sg13g2"
    assert rules["cont_size"] == 0.16 and rules.rule_names["cont_size"] == "Cnt.a"
    assert template.site_width == 0.48 and template.site_height == 3.78
    assert "atslice_xor2_1" in sizing


def test_missing_file_names_it(tmp_path):
    with pytest.raises(TableError, match="sg13g2.yaml: file not found"):
        load_rules(tmp_path / "sg13g2.yaml")


def test_garbled_file_fails():
    with pytest.raises(TableError, match="garbled.yaml: not readable"):
        load_rules(CASES / "garbled.yaml")


def test_missing_key_names_file_and_key(tables):
    path = rewrite(tables / "sg13g2.yaml", lambda d: d["kit_rules"].pop("poly_space"))
    with pytest.raises(TableError, match=r"sg13g2.yaml: kit_rules.poly_space: missing"):
        load_rules(path)


def test_unknown_key_names_file_and_key(tables):
    path = rewrite(tables / "slice.yaml", lambda d: d["row"].update(rail_colour="blue"))
    with pytest.raises(TableError, match=r"slice.yaml: row.rail_colour: unknown key"):
        load_template(path)


def test_wrong_unit_fails(tables):
    def nanometres(data):
        data["kit_rules"]["metal1_space"] = {"rule": "M1.b", "value": 180, "unit": "nm"}
    path = rewrite(tables / "sg13g2.yaml", nanometres)
    with pytest.raises(TableError, match=r"kit_rules.metal1_space: unit is 'nm', expected 'um'"):
        load_rules(path)


def test_area_in_length_unit_fails(tables):
    def length(data):
        data["kit_rules"]["metal1_area"]["unit"] = "um"
    path = rewrite(tables / "sg13g2.yaml", length)
    with pytest.raises(TableError, match=r"metal1_area: unit is 'um', expected 'um2'"):
        load_rules(path)


def test_off_grid_length_fails(tables):
    path = rewrite(tables / "sg13g2.yaml", lambda d: d["kit_rules"]["cont_space"].update(value=0.182))
    with pytest.raises(TableError, match="cont_space: 0.182 is off the 0.005 um grid"):
        load_rules(path)


def test_unknown_kit_fails(tables):
    path = rewrite(tables / "sg13g2.yaml", lambda d: d.update(kit="nokit"))
    with pytest.raises(TableError, match="kit: 'nokit'"):
        load_rules(path)


def test_hardening_rule_needs_reason(tables):
    path = rewrite(tables / "sg13g2.yaml", lambda d: d["hardening"]["tap_reach"].pop("reason"))
    with pytest.raises(TableError, match="hardening.tap_reach: has no reason"):
        load_rules(path)


def test_template_layer_must_exist(tables):
    path = rewrite(tables / "slice.yaml", lambda d: d["row"].update(pin_layer="Metal9"))
    with pytest.raises(TableError, match="row.pin_layer"):
        load_template(path)


def test_gate_array_is_balanced_widest():
    sizing = load_sizing()
    for cell, sets in sizing.items():
        if sets["gate_array"] is None:
            continue
        widest = max(device.w for device in sets["balanced"].values())
        widths = {device.w for device in sets["gate_array"].values()}
        assert widths == {widest}, cell
        balanced_widths = {device.w for device in sets["balanced"].values()}
        assert len(balanced_widths) > 1, f"{cell}: balanced and gate-array netlists would not differ"


def test_gate_array_one_step_narrow_fails():
    with pytest.raises(TableError, match=r"gate_array.MN_A.w: 0.795 is not the balanced set's widest width 0.8"):
        load_sizing(CASES / "sizing_gate_array_narrow.yaml")


@pytest.mark.parametrize("order", ["widest first", "widest last"])
def test_gate_array_widest_found_in_either_order(tables, order):
    devices = {"MN_A": {"w": 0.9, "l": 0.13, "nf": 1}, "MP_A": {"w": 0.4, "l": 0.13, "nf": 1}}
    if order == "widest last":
        devices = dict(reversed(list(devices.items())))
    gate_array = {name: {"w": 0.9, "l": 0.13, "nf": 1} for name in devices}
    path = tables / "case.yaml"
    path.write_text(yaml.safe_dump({"cell": {"balanced": devices, "gate_array": gate_array}}, sort_keys=False))
    assert {d.w for d in load_sizing(path)["cell"]["gate_array"].values()} == {0.9}
    gate_array["MN_A"]["w"] = 0.4
    path.write_text(yaml.safe_dump({"cell": {"balanced": devices, "gate_array": gate_array}}, sort_keys=False))
    with pytest.raises(TableError, match="widest width 0.9"):
        load_sizing(path)


def test_device_width_must_be_positive(tables):
    path = rewrite(tables / "cells.yaml", lambda d: d["atslice_xor2_1"]["balanced"]["MN_NA"].update(w=0))
    with pytest.raises(TableError, match=r"atslice_xor2_1.balanced.MN_NA.w"):
        load_sizing(path)


@pytest.mark.parametrize("stages", [None, 3, 0, "twenty", True])
def test_stage_count_missing_or_garbled_fails(tables, stages):
    def change(data):
        data["atslice_xor2_1"]["stages"] = stages
    path = rewrite(tables / "cells.yaml", change)
    with pytest.raises(TableError, match=r"atslice_xor2_1.stages: .* is not an even stage count"):
        load_sizing(path)


def test_stage_count_read(tables):
    path = rewrite(tables / "cells.yaml", lambda d: d["atslice_xor2_1"].update(stages=2))
    assert load_sizing(path)["atslice_xor2_1"]["stages"] == 2
    assert load_sizing(path)["atslice_maj3_1"]["stages"] is None


def test_sensitive_pairs_read():
    sizing = load_sizing()
    flip_flop = sizing["atslice_tsdff_1"]["sensitive_pairs"]
    assert flip_flop[0] == ("A_M", "C_M") and ("CKP_A", "CKP_C") in flip_flop
    assert len(set(flip_flop)) == len(flip_flop) == 10
    assert sizing["atslice_fa_1"]["sensitive_pairs"] == ()


@pytest.mark.parametrize("pairs, says", [
    ("A_M", r"sensitive_pairs: is not a list of \[net, net\] pairs"),
    ([], r"sensitive_pairs: is not a list of \[net, net\] pairs"),
    (["A_M C_M"], r"sensitive_pairs\[0\]: 'A_M C_M' is not a pair of two net names"),
    ([["A_M"]], r"sensitive_pairs\[0\]: \['A_M'\] is not a pair of two net names"),
    ([["A_M", "C_M"], ["A_M", "B_M", "C_M"]], r"sensitive_pairs\[1\]: .* is not a pair of two net names"),
    ([["A_M", 3]], r"sensitive_pairs\[0\]: 3 is not a net name"),
    ([["A_M", "a_m"]], r"sensitive_pairs\[0\]: A_M is paired with itself"),
    ([["A_M", "C_M"], ["C_M", "A_M"]], r"sensitive_pairs\[1\]: pair C_M, A_M is listed twice"),
])
def test_malformed_sensitive_pairs_fail(tables, pairs, says):
    def change(data):
        data["atslice_tsdff_1"]["sensitive_pairs"] = pairs
    path = rewrite(tables / "cells.yaml", change)
    with pytest.raises(TableError, match=rf"cells.yaml: atslice_tsdff_1\.{says}"):
        load_sizing(path)
