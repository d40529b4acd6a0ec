import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import enable_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURE = (ROOT / "benches" / "bias_fixture.inc").read_text()


def place():
    return enable_bench.layout((CASES / "enable_ctrl.spice").read_text(), (CASES / "enable_top.spice").read_text(),
                               FIXTURE)


# NETLISTS

def test_layout_finds_the_instances_and_the_flops():
    found = place()
    assert (found.analog, found.controller, found.bias, found.monitor, found.lo) == (
        "xanalog", "xctrl", "xbias", "xmon", "xlo")
    assert found.drivers == ["xdrv0", "xdrv1"]
    assert found.flops["flag_sync"] == ("x5", "sg13g2_dfrbpq_1")
    assert found.flops["en_meta"] == ("x11", "sg13g2_dfrbpq_1")
    assert found.bias_ports["ramp"] == ("ramp", "ramp")
    assert found.bias_ports["g3"] == ("g3", "g3")
    assert "bias_en" not in found.bias_ports


def test_continuation_lines_and_comments_are_read():
    found = place()
    assert "target_tail" in found.bias_inner
    assert "bias_n" in found.bias_inner


def test_a_net_between_two_resistors_is_left_to_the_operating_point():
    assert "target_a" not in place().bias_inner


def test_a_controller_without_a_register_fails():
    text = (CASES / "enable_ctrl.spice").read_text().replace("X5 flag_sync", "X5 flag_other")
    with pytest.raises(enable_bench.EnableError, match="flag_sync"):
        enable_bench.layout(text, (CASES / "enable_top.spice").read_text(), FIXTURE)


def test_an_unknown_flop_cell_fails():
    text = (CASES / "enable_ctrl.spice").read_text().replace("sg13g2_dfrbpq_1", "sg13g2_dfrbp_2")
    with pytest.raises(enable_bench.EnableError, match="sg13g2_dfrbp_2"):
        enable_bench.layout(text, (CASES / "enable_top.spice").read_text(), FIXTURE)


def test_a_top_without_the_analog_level_fails():
    top = ".subckt pohx6 VDD VSS EN\nXBIAS VDD VSS EN GR G0 G1 G2 G3 G4 G5 RAMP bias_gen\n.ends pohx6\n"
    with pytest.raises(enable_bench.EnableError, match="pohx6_analog"):
        enable_bench.layout((CASES / "enable_ctrl.spice").read_text(), top, FIXTURE)


def test_a_bias_gen_without_its_ramp_port_fails():
    text = (CASES / "enable_ctrl.spice").read_text().replace("G5 RAMP\n", "G5 SLOPE\n", 1)
    top = (CASES / "enable_top.spice").read_text()
    fixture = FIXTURE.replace("g5 ramp bias_gen", "g5 slope bias_gen")
    with pytest.raises(enable_bench.EnableError, match="RAMP"):
        enable_bench.layout(text, top, fixture)


def test_a_monitor_without_its_integrators_fails():
    text = (CASES / "enable_ctrl.spice").read_text().replace("XDA stuck_low CK", "XDA charge CK")
    with pytest.raises(enable_bench.EnableError, match="integrator"):
        enable_bench.layout(text, (CASES / "enable_top.spice").read_text(), FIXTURE)


# STATES

def state_log(value="0.512"):
    names = enable_bench.state_nodes(place()).values()
    return "\n".join(f"state off {name} {value}" for name in names) + "\n"


def test_states_are_read():
    found = place()
    states = enable_bench.parse_states(state_log(), list(enable_bench.state_nodes(found).values()), ["off"])
    assert states["off"]["port.ramp"] == pytest.approx(0.512)
    assert states["off"]["integrator.stuck_low"] == pytest.approx(0.512)


def test_a_state_that_failed_its_measure_fails():
    names = list(enable_bench.state_nodes(place()).values())
    with pytest.raises(enable_bench.EnableError, match="no value"):
        enable_bench.parse_states(state_log("-999"), names, ["off"])


def test_a_garbled_state_line_fails():
    names = list(enable_bench.state_nodes(place()).values())
    with pytest.raises(enable_bench.EnableError, match="unreadable"):
        enable_bench.parse_states(state_log("0.5x"), names, ["off"])


def test_a_missing_instant_fails():
    names = list(enable_bench.state_nodes(place()).values())
    with pytest.raises(enable_bench.EnableError, match="running"):
        enable_bench.parse_states(state_log(), names, ["off", "running"])


def test_a_bias_run_that_reports_a_failure_fails():
    names = list(enable_bench.state_nodes(place()).values())
    with pytest.raises(enable_bench.EnableError, match="gates_low never rose"):
        enable_bench.parse_states("state failed: gates_low never rose\n" + state_log(), names, ["off"])


# INITIAL CONDITIONS

def all_states(value=0.3):
    names = enable_bench.state_nodes(place()).values()
    return {instant: {name: value for name in names} for instant in enable_bench.INSTANTS}


def test_a_stopped_clock_takes_the_integrators_and_a_running_one_clears_them():
    found, windows = place(), {window.name: window for window in enable_bench.WINDOWS}
    stopped = enable_bench.initial_conditions(windows["clock_restart"], found, all_states(), 1.2)
    running = enable_bench.initial_conditions(windows["en_off_50m"], found, all_states(), 1.2)
    assert stopped["xdut.xanalog.xmon.stuck_low"] == pytest.approx(0.3)
    assert running["xdut.xanalog.xmon.stuck_low"] == 0


def test_registers_hold_their_level_in_both_latches():
    found, windows = place(), {window.name: window for window in enable_bench.WINDOWS}
    ics = enable_bench.initial_conditions(windows["en_off_50m"], found, all_states(), 1.2)
    assert ics["xdut.xctrl.flag_sync"] == pytest.approx(1.2)
    assert ics["xdut.xctrl.x5.net4"] == pytest.approx(1.2)
    assert ics["xdut.xctrl.x5.net6"] == 0
    # drv_en high: its flop holds the complement
    assert ics["xdut.xctrl.drv_en_b"] == 0
    assert ics["xdut.xanalog.xlo.e2"] == pytest.approx(1.2)
    assert ics["xdut.xanalog.xlo.q4"] == pytest.approx(1.2)
    assert ics["xdut.xanalog.xlo.q0"] == 0


def test_every_window_takes_every_bias_node_and_a_whole_ring():
    found = place()
    for window in enable_bench.WINDOWS:
        ics = enable_bench.initial_conditions(window, found, all_states(), 1.2)
        assert ics["xdut.xanalog.ramp"] == pytest.approx(0.3)
        assert ics["xdut.xanalog.xbias.bias_n"] == pytest.approx(0.3)
        assert sum(ics[f"xdut.xanalog.xlo.q{k}"] > 0 for k in range(6)) in (2, 3)


def test_pwl_toggles_at_each_edge():
    assert enable_bench.pwl(1, [2e-9], 1.2, edge=1e-10) == "pwl(0 1.2 2e-09 1.2 2.1e-09 0)"
    assert enable_bench.pwl(0, [], 1.2) == "pwl(0 0)"


# .IC CHECK

def test_ics_that_took_pass():
    log = "ic xdut.a 0.5000\nic xdut.b 1.199\n"
    assert enable_bench.check_ics(log, {"xdut.a": 0.5, "xdut.b": 1.2}) == pytest.approx(1e-3)


def test_an_ic_that_did_not_take_fails():
    with pytest.raises(enable_bench.EnableError, match="did not take"):
        enable_bench.check_ics("ic xdut.a 0.52\n", {"xdut.a": 0.5})


def test_an_ic_without_its_reading_fails():
    with pytest.raises(enable_bench.EnableError, match="no t=0 value"):
        enable_bench.check_ics("ic xdut.a 0.5\n", {"xdut.a": 0.5, "xdut.b": 0.2})


def test_an_ic_on_a_missing_node_fails():
    log = "Warning : IC on non-existent node xdut.c\nic xdut.a 0.5\n"
    with pytest.raises(enable_bench.EnableError, match="lacks"):
        enable_bench.check_ics(log, {"xdut.a": 0.5})


def test_a_garbled_ic_reading_fails():
    with pytest.raises(enable_bench.EnableError, match="unreadable"):
        enable_bench.check_ics("ic xdut.a \n", {"xdut.a": 0.5})


# PEAKS

def test_drain_peak_takes_the_higher_side():
    # outp peaks at 1.5 V, outn at 1.65 V
    assert enable_bench.drain_peak(CASES / "enable_drains.txt") == pytest.approx(1.65, abs=1e-3)


def test_drain_peak_does_not_depend_on_which_side_is_higher(tmp_path):
    lines = (CASES / "enable_drains.txt").read_text().splitlines()
    swapped = [" ".join([fields[0], fields[2], fields[1]]) for fields in map(str.split, lines)]
    (tmp_path / "swapped.txt").write_text("\n".join(swapped) + "\n")
    assert enable_bench.drain_peak(tmp_path / "swapped.txt") == pytest.approx(1.65, abs=1e-3)


@pytest.mark.parametrize("name", ["enable_drains_garbled.txt", "enable_drains_no_outn.txt", "absent.txt"])
def test_a_bad_record_fails(name):
    with pytest.raises(enable_bench.EnableError):
        enable_bench.drain_peak(CASES / name)


def test_lowest_reads_one_column():
    assert enable_bench.lowest(CASES / "enable_drains.txt", "v(outp)") == pytest.approx(1.2, abs=1e-6)


def test_lowest_of_a_missing_column_fails():
    with pytest.raises(enable_bench.EnableError, match="v\\(xdut.drv_en\\)"):
        enable_bench.lowest(CASES / "enable_drains.txt", "v(xdut.drv_en)")


def test_rises_are_in_mv_over_the_running_peak():
    rises = enable_bench.rises_mv({"running": 1.56, "en_on": 1.58, "late_clock": 1.2})
    assert rises == {"en_on": pytest.approx(20), "late_clock": pytest.approx(-360)}


def test_rises_without_the_reference_fail():
    with pytest.raises(enable_bench.EnableError, match="running"):
        enable_bench.rises_mv({"en_on": 1.58})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_largest_rise_in_either_order(order):
    values = {"a": 12.0, "b": 61.0}
    assert enable_bench.worst({name: values[name] for name in order}) == ("b", 61.0)


def test_worst_of_nothing_fails():
    with pytest.raises(enable_bench.EnableError):
        enable_bench.worst({})


# COMMAND

@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_fails_without_signoff_environment(tmp_path, missing):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_VDD="1.2", PDK_ROOT="/nowhere")
    del environment[missing]
    run = subprocess.run([sys.executable, "-m", "measure.enable_bench"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "enable_bench:" in run.stderr
    assert "drain_rise_mv" not in run.stdout


def test_fails_on_a_missing_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_VDD="1.2", PDK_ROOT="/nowhere")
    run = subprocess.run([sys.executable, "-m", "measure.enable_bench"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "n.spice" in run.stderr


def test_an_unknown_window_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_VDD="1.2", PDK_ROOT="/nowhere")
    run = subprocess.run([sys.executable, "-m", "measure.enable_bench", "--windows", "en_of_50m"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "en_of_50m" in run.stderr


# WHOLE LO PULSES

def square(time, starts, width, vdd=1.2):
    return np.where(np.any([(time >= s) & (time < s + width) for s in starts], axis=0), 0.0, vdd)


def test_shortest_pulse_finds_the_runt_in_either_order():
    time = np.linspace(0, 100e-9, 100001)
    for widths in ((6.6e-9, 2e-9), (2e-9, 6.6e-9)):
        volts = np.ones_like(time) * 1.2
        volts[(time >= 10e-9) & (time < 10e-9 + widths[0])] = 0
        volts[(time >= 50e-9) & (time < 50e-9 + widths[1])] = 0
        assert enable_bench.shortest_pulse(time, volts, 0.6) == pytest.approx(2e-9, abs=2e-12)


def test_shortest_pulse_leaves_out_pulses_cut_by_the_record():
    time = np.linspace(0, 40e-9, 40001)
    volts = square(time, (0.0, 15e-9, 38e-9), 6.6e-9)
    assert enable_bench.shortest_pulse(time, volts, 0.6) == pytest.approx(6.6e-9, abs=2e-12)
    assert enable_bench.shortest_pulse(time, np.full_like(time, 1.2), 0.6) is None


def test_shortest_pulse_rejects_a_garbled_record():
    with pytest.raises(enable_bench.EnableError):
        enable_bench.shortest_pulse([0.0, 1.0, 0.5], [1.2, 0.0, 1.2], 0.6)
    with pytest.raises(enable_bench.EnableError):
        enable_bench.shortest_pulse([0.0, 1.0], [1.2], 0.6)


def test_pulse_fraction_is_the_share_of_a_third_of_the_period(tmp_path):
    time = np.linspace(0, 60e-9, 60001)
    columns = [f"v(l{k})" for k in range(6)]
    rows = [time] + [square(time, (5e-9 + 3.3e-9 * k, 25e-9 + 3.3e-9 * k), 6.6e-9) for k in range(6)]
    rows[3] = square(time, (11.6e-9, 31.6e-9), 3.3e-9)
    path = tmp_path / "drains.txt"
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in zip(*rows)) + "\n")
    share = enable_bench.pulse_fraction(path, columns, 20e-9, 1.2)
    assert share == pytest.approx(3.3e-9 / (20e-9 / 3), rel=1e-3)


def test_pulse_fraction_fails_without_a_whole_pulse(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    path = tmp_path / "drains.txt"
    path.write_text("time v(l0)\n" + "\n".join(f"{t:.6e} 1.2" for t in time) + "\n")
    with pytest.raises(enable_bench.EnableError):
        enable_bench.pulse_fraction(path, ["v(l0)"], 20e-9, 1.2)
