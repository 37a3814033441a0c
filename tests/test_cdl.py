import pytest

from atslice.cdl import read_ports
from atslice.tables import ROOT, load_sizing


def test_ports_in_subckt_order():
    ports = read_ports(ROOT / "cells" / "atslice_maj3_1.cdl", "atslice_maj3_1")
    assert list(ports) == ["A", "B", "C", "X", "VDD", "VSS", "VSUB"]
    assert ports["X"] == "output" and ports["A"] == "input" and ports["VSUB"] == "inout"


def test_garbled_pininfo_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT cell A Y\n*.PININFO A:I Y=O\n.ENDS\n")
    with pytest.raises(ValueError, match="unreadable PININFO item 'Y=O'"):
        read_ports(path, "cell")


def test_port_without_direction_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT cell A Y\n*.PININFO A:I\n.ENDS\n")
    with pytest.raises(ValueError, match="PININFO and port list differ"):
        read_ports(path, "cell")


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT other A\n*.PININFO A:I\n.ENDS\n")
    with pytest.raises(ValueError, match="no .SUBCKT cell"):
        read_ports(path, "cell")


@pytest.mark.parametrize("cell", ["atslice_xor2_1", "atslice_maj3_1", "atslice_fa_1", "atslice_tsdff_1"])
def test_schematic_sizes_match_sizing_table(cell):
    devices = load_sizing()[cell]["balanced"]
    seen = {}
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "M":
            fields = dict(word.split("=") for word in words[6:])
            seen[words[0]] = (float(fields["w"].rstrip("u")), float(fields["l"].rstrip("u")))
    assert seen == {name: (device.w, device.l) for name, device in devices.items()}
