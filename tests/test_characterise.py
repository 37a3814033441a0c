import pytest

from atslice.characterise.arcs import ramp_ns
from atslice.characterise.spice import SimulationError, load_corners, run


def test_ramp_spans_the_full_swing():
    # a 20-80% slew of 0.1 ns is a 0-100% ramp of 0.1667 ns
    assert ramp_ns(0.1) == pytest.approx(0.1 / 0.6)


def test_corners_come_from_the_specification():
    corners = load_corners()
    assert set(corners) == {"tt", "ss"}
    assert corners["ss"].vdd == pytest.approx(1.08) and corners["ss"].temp == 125
    assert corners["ss"].res == "wcs" and corners["tt"].res == "typ"


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="corner file not found"):
        load_corners(tmp_path / "none.toml")


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]\nname = "tt"\n')
    with pytest.raises(SimulationError, match="not readable as TOML"):
        load_corners(path)


def test_wrong_kit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(SimulationError, match="kit 'nokit'"):
        load_corners(path)


def test_corner_without_voltage_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(SimulationError, match="corner tt"):
        load_corners(path)


DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
{extra}
.endc
.end
"""


def test_run_reads_printed_values(tmp_path):
    values = run(DIVIDER.format(extra=""), tmp_path / "run", ["half"])
    assert values["half"] == pytest.approx(0.5)


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(SimulationError, match="1 measurements missing, first quarter"):
        run(DIVIDER.format(extra=""), tmp_path / "run", ["half", "quarter"])


def test_failed_measure_fails(tmp_path):
    deck = DIVIDER.format(extra="tran 1n 10n\nmeas tran never when v(b)=5")
    with pytest.raises(SimulationError, match="failed"):
        run(deck, tmp_path / "run", ["half"])


def test_simulator_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        run("* broken\nr1 a\n.end\n", tmp_path / "run", ["half"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        run(DIVIDER.format(extra=""), tmp_path / "run", ["half"])


def test_full_adder_outputs_that_move_together():
    from atslice.characterise.arcs import switching
    from atslice.logic import FUNCTIONS, arcs
    function = FUNCTIONS["atslice_fa_1"]
    found = {(arc.input, arc.output, arc.when): switching(function, arc) for arc in arcs(function)}
    assert found[("A", "S", "!B&CI")] == {"S": "fall", "CO": "rise"}
    assert found[("A", "S", "!B&!CI")] == {"S": "rise"}


@pytest.mark.parametrize("state,share", [({"B": 0, "CI": 1}, 2), ({"B": 0, "CI": 0}, 1)])
def test_energy_is_shared_by_outputs_that_switch(state, share):
    from atslice.characterise.arcs import LOADS_PF, tables, timing
    from atslice.logic import FUNCTIONS, Arc
    arc = Arc("A", "S", tuple(state.items()), "negative_unate" if state["CI"] else "positive_unate")
    vdd, load = 1.2, LOADS_PF[0]
    # 1 pC from the supply on each edge, no leakage
    values = {"t_d1": 1e-10, "t_d2": 1e-10, "t_s1": 1e-10, "t_s2": 1e-10, "t_q1": -1e-12, "t_q2": -1e-12,
              "t_c1": 0.0, "t_c2": 0.0, "t_i0": 0.0, "t_i1": 0.0, "t_i2": 0.0}
    times = timing(0.06, (0.9, 0.95), 0.005)
    assert times.starts == pytest.approx((0.05, 1.0)) and times.ends == pytest.approx((1.0, 2.0))
    entry = tables([arc], [(0, 0, 0, "t", times)], values, vdd, FUNCTIONS["atslice_fa_1"])[0]
    rising_outputs_on_input_rise = 1
    expected = (1.2 - rising_outputs_on_input_rise * load * vdd * vdd) / share
    edge = "fall" if state["CI"] else "rise"
    assert entry[f"{edge}_energy"][0][0] == pytest.approx(expected)
