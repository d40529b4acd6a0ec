import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop_gain

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """\
* other cell
.subckt other A B
XM1 A VCTRL B B sg13_lv_nmos w=1u l=1u
.ends other
.subckt bias_gen VDD VSS GR
XMA4 VCTRL mirror VSS VSS sg13_lv_nmos w=8u l=8u ng=1
XMI0 GR VCTRL VDD VDD sg13_lv_pmos w=45u
+ l=2.2u ng=4
XMI1 G1 vctrl VDD VDD sg13_lv_pmos w=45u l=2.2u ng=4
XRS VCTRL VSS VSS rppd w=1u l=2u
.ends bias_gen
"""


def two_port(frequency):
    """A loop with a bilateral resistor at the break: VCCS out of node a, a to the break
    through 300 ohm, the load node drives the VCCS. Returns the two injections and the
    return ratio found by killing the controlled source."""
    gm, resistor = 0.01, 300.0
    results = []
    for f in frequency:
        s = 2j * np.pi * f
        ya = 1 / 5e3 + s * 30e-12
        yb = 1 / 2e3 + s * 80e-12

        def solve(vi, ii):
            matrix = np.array([
                [ya + 1 / resistor, -1 / resistor, gm, 0],
                [-1 / resistor, 1 / resistor, 0, 1],
                [0, 0, yb, -1],
                [0, 1, -1, 0]], dtype=complex)
            vector = np.array([0, ii, 0, vi], dtype=complex)
            return np.linalg.solve(matrix, vector)

        first, second = solve(1, 0), solve(0, 1)
        nodes = np.linalg.solve(np.array([[ya + 1 / resistor, -1 / resistor],
                                          [-1 / resistor, 1 / resistor + yb]], dtype=complex),
                                np.array([-gm, 0], dtype=complex))
        results.append(((first[1], first[3]), (second[1], second[3]), -nodes[1]))
    return results


def test_tian_formula_gives_the_return_ratio():
    for voltage_run, current_run, expected in two_port([1e3, 1e6, 1e8, 1e9]):
        assert loop_gain.loop_gain(voltage_run, current_run) == pytest.approx(expected, rel=1e-9)


def test_tian_formula_depends_on_the_side_of_the_break():
    # the same currents with the load-side voltage must not give the return ratio
    voltage_run, current_run, expected = two_port([1e6])[0]
    swapped = (voltage_run[0] - 1, voltage_run[1]), current_run
    assert abs(loop_gain.loop_gain(*swapped) - expected) > 0.1 * abs(expected)


def test_single_pole_figures():
    frequency = np.logspace(0, 10, 2001)
    dc, pole = 100.0, 1e4
    gain = dc / (1 + 1j * frequency / pole)
    result = loop_gain.figures(frequency, gain)
    unity = pole * np.sqrt(dc**2 - 1)
    assert result["loop_gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert result["unity_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / pole)), abs=0.05)


def test_two_pole_margin():
    frequency = np.logspace(0, 10, 2001)
    dc, first, second = 1000.0, 1e3, 1e6
    gain = dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    result = loop_gain.figures(frequency, gain)
    unity = result["unity_mhz"] * 1e6
    assert abs(gain[np.argmin(abs(frequency - unity))]) == pytest.approx(1, rel=0.02)
    expected = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert 40 < result["phase_margin_deg"] < 60


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(loop_gain.LoopError, match="not positive"):
        loop_gain.figures(frequency, -100 / (1 + 1j * frequency / 1e3))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(loop_gain.LoopError, match="never falls"):
        loop_gain.figures(frequency, 100 / (1 + 1j * frequency / 1e6))


def test_loop_below_one_fails():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(loop_gain.LoopError, match="below 1"):
        loop_gain.figures(frequency, 0.5 + 0 * frequency)


def test_open_loop_moves_only_the_gates():
    opened, moved = loop_gain.open_loop(NETLIST)
    lines = opened.splitlines()
    assert lines[0] == ".subckt bias_gen_open VDD VSS GR vctrl vctrl_load"
    assert moved == 2
    assert "XMA4 VCTRL mirror VSS VSS" in opened
    assert "XMI0 GR vctrl_load VDD VDD sg13_lv_pmos w=45u l=2.2u ng=4" in opened
    assert "XMI1 G1 vctrl_load VDD VDD" in opened
    assert "XRS VCTRL VSS VSS rppd" in opened
    assert "XM1" not in opened
    assert lines[-1] == ".ends bias_gen_open"


def test_open_loop_without_the_cell_fails():
    with pytest.raises(loop_gain.LoopError, match="no subcircuit"):
        loop_gain.open_loop(NETLIST.replace("bias_gen", "bias_other"))


def test_open_loop_without_gates_on_the_node_fails():
    with pytest.raises(loop_gain.LoopError, match="no MOS gate"):
        loop_gain.open_loop(NETLIST.replace("VCTRL VDD VDD", "other VDD VDD").replace(" vctrl VDD", " other VDD"))


def test_read_run(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" frequency a b c d\n 1 0.5 0.1 -1e-9 2e-9\n 2 0.5 0.2 -1e-9 2e-9\n 3 0.4 0.2 -1e-9 2e-9\n")
    frequency, voltage, current = loop_gain.read_run(path)
    assert list(frequency) == [1, 2, 3]
    assert voltage[1] == 0.5 + 0.2j
    assert current[0] == -1e-9 + 2e-9j


@pytest.mark.parametrize("text", ["", " frequency a\n", " 1 0.5 0.1\n 2 0.5 0.1\n 3 0.5 0.1\n",
                                  " 1 0.5 0.1 x 1\n 2 1 1 1 1\n 3 1 1 1 1\n"])
def test_garbled_run_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.read_run(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(loop_gain.LoopError, match="cannot read"):
        loop_gain.read_run(tmp_path / "absent.txt")


def test_command_fails_without_signoff_environment(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"))
    environment.pop("SIGNOFF_NETLIST", None)
    run = subprocess.run([sys.executable, "-m", "measure.loop_gain"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "loop_gain:" in run.stderr
    assert "phase_margin_deg" not in run.stdout
