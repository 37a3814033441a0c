"""The flip-flop's two states, on its Verilog model in Icarus and on its transistors in ngspice."""

import shutil
import subprocess

import pytest

from atslice.benches import run_bench
from atslice.characterise.spice import load_corners, netlist
from atslice.tables import ROOT

CELL = "atslice_tsdff_1"
CORNERS = load_corners()
MODEL = ROOT / "cells" / "atslice_tsdff_1.v"
BENCH = ROOT / "tests" / "cases" / "tsdff_sequence_tb.v"


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed on PATH")
    binary = tmp_path_factory.mktemp("tsdff") / "sequence"
    subprocess.run(["iverilog", "-o", str(binary), str(MODEL), str(BENCH)], check=True,
                   capture_output=True, text=True, timeout=60)
    return binary


def stored(simulator, pairs):
    """Q and QN after the pairs, each written with CK low, then CK rising."""
    done = subprocess.run(["vvp", "-n", str(simulator), f"+seq={pairs}"], capture_output=True, text=True, timeout=60)
    lines = [line for line in done.stdout.splitlines() if line.startswith("Q = ")]
    if done.returncode != 0 or len(lines) != 1:
        pytest.fail(f"the sequence {pairs} printed no Q: {done.stdout}{done.stderr}")
    words = lines[0].split()
    return words[2], words[5]


def test_design_review_r2_sequence_stores_zero(simulator):
    # Q = 1, then (DP, DN) = 10, 00, 01 and CK rising
    assert stored(simulator, "11100001") == ("0", "1")


@pytest.mark.parametrize("pairs,expected", [("1111", "1"), ("0000", "0"), ("110000", "0"), ("001111", "1")])
def test_equal_inputs_make_a_d_flip_flop(simulator, pairs, expected):
    assert stored(simulator, pairs)[0] == expected


@pytest.mark.parametrize("pairs,expected", [("1110", "1"), ("1101", "1"), ("0010", "0"), ("0001", "0")])
def test_split_inputs_keep_the_last_agreed_value(simulator, pairs, expected):
    assert stored(simulator, pairs)[0] == expected


@pytest.mark.parametrize("pairs", ["", "1", "111"])
def test_short_or_odd_sequence_is_refused(simulator, pairs):
    with pytest.raises(pytest.fail.Exception, match="printed no Q"):
        stored(simulator, pairs)


# --- the same sequence on the transistors of the schematic ---

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_design_review_r2_sequence_stores_zero_in_ngspice(corner):
    folder = ROOT / "build" / "tests" / "tsdff_r2" / corner
    figures = run_bench(ROOT / "tests" / "cases" / "tsdff_r2_sequence.sp", CORNERS[corner],
                        [netlist(CELL)], folder / "run", ["q_set", "q_stored"])
    vdd = CORNERS[corner].vdd
    assert figures["q_set"][0] > 0.9 * vdd
    assert figures["q_stored"][0] < 0.1 * vdd
