import numpy as np
import pytest

from measure import ngspice, switching
from measure.switching import SwitchingError

LO_HZ = 500e6
PERIOD = 1 / LO_HZ
VDD = 1.2
GATE_DC = 0.67
DRIVES = (0.0, 0.0564, 0.1128, 0.169)  # node 0 above the gate DC, node 3 as far below
STEP = 1e-12
RAMP = 10e-12
FIRST_FALL = 0.43e-9


def lo_input(time, fall):
    """Active-low LO input: falls at fall + k T, low for a third of the period, 20 ps ramps."""
    phase = np.mod(time - fall + PERIOD / 6, PERIOD)
    ramp = 20e-12
    low_start, low_end = PERIOD / 6, PERIOD / 6 + PERIOD / 3
    level = np.ones_like(time)
    level = np.where(np.abs(phase - low_start) < ramp / 2, 0.5 - (phase - low_start) / ramp, level)
    level = np.where((phase >= low_start + ramp / 2) & (phase <= low_end - ramp / 2), 0.0, level)
    level = np.where(np.abs(phase - low_end) < ramp / 2, 0.5 + (phase - low_end) / ramp, level)
    return VDD * level


def device_current(time, fall, gate_v, level, delay):
    """A device's current: level(v) from fall + delay(v) to a third of a period after fall, RAMP edges."""
    phase = np.mod(time - fall + PERIOD / 12, PERIOD) - PERIOD / 12
    rise = np.clip((phase - delay(gate_v)) / RAMP + 0.5, 0, 1)
    fall_edge = np.clip((PERIOD / 3 - phase) / RAMP + 0.5, 0, 1)
    return level(gate_v) * rise * fall_edge


def write_records(folder, level, delay, fall=FIRST_FALL, garble=None, drain=lambda v: 0.0):
    """The bench's records: every drive with the drains at the supply, then DROP_V below it."""
    time = np.arange(0, 3 * PERIOD, STEP)
    fall3 = fall + PERIOD / 2
    for index in range(switching.POINTS):
        drive = DRIVES[index % len(DRIVES)]
        drop = switching.DROP_V if index >= len(DRIVES) else 0.0
        def current(fall_time, v):
            return device_current(time, fall_time, v, lambda x: level(x) - drop * drain(x), delay)
        side_p = current(fall, drive) + current(fall3, -drive)
        side_n = current(fall, -drive) + current(fall3, drive)
        columns = [time, side_p, side_n, np.full_like(time, GATE_DC + drive), np.full_like(time, GATE_DC - drive),
                   lo_input(time, fall), lo_input(time, fall3)]
        lines = [" ".join(switching.COLUMNS)]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
        if garble is not None and index == 6:
            lines[garble] = lines[garble].replace("e", "x", 1)
        (folder / f"switching_{index}.txt").write_text("\n".join(lines) + "\n")


def polynomial(*coefficients):
    return lambda v: np.polynomial.polynomial.polyval(v, coefficients)


def pulse(n, start, end):
    """Coefficient of exp(j n w t) of a unit pulse from start to end with RAMP edges."""
    if n == 0:
        return (end - start) / PERIOD
    w = 2 * np.pi * LO_HZ
    edges = np.sinc(n * RAMP / PERIOD)
    return edges * (np.exp(-1j * n * w * start) - np.exp(-1j * n * w * end)) / (1j * n * w * PERIOD)


def test_ideal_pulse_gives_the_series_times_the_pulse(tmp_path):
    coefficients = (5.6e-3, 28e-3, 20e-3, -30e-3)
    write_records(tmp_path, polynomial(*coefficients), lambda v: 0.0)
    measured = switching.read(tmp_path, LO_HZ, VDD)
    assert measured.gate_dc_v == pytest.approx(GATE_DC, abs=1e-9)
    assert sorted(measured.gate_v) == pytest.approx(sorted([0, 0] + [s * d for d in DRIVES[1:] for s in (1, -1)]))
    for n in (0, 1, 2, 4, 5):
        expected = pulse(n, 0, PERIOD / 3) * np.array(coefficients)
        assert measured.series[n, :4] == pytest.approx(expected, rel=2e-4, abs=2e-4 * abs(expected[1]))
    # a third-duty pulse has no third harmonic
    assert np.abs(measured.series[3]).max() < 1e-4 * abs(measured.series[1, 1])
    assert measured.side_difference_a < 1e-9


def test_turn_on_delay_linear_in_the_gate_voltage_gives_a_third_harmonic(tmp_path):
    current, delay_per_volt = 5.6e-3, 100e-12  # 10 ps later at 0.1 V
    write_records(tmp_path, polynomial(current), lambda v: delay_per_volt * (v + 0.2))
    series = switching.read(tmp_path, LO_HZ, VDD).series
    w = 2 * np.pi * LO_HZ
    start = delay_per_volt * 0.2
    # d/dv of current * pulse(3, start(v), T/3) at v = 0
    expected = current * delay_per_volt * -np.exp(-3j * w * start) / PERIOD * np.sinc(3 * RAMP / PERIOD)
    assert series[3, 1] == pytest.approx(expected, rel=0.005)
    assert series[3, 0] == pytest.approx(current * pulse(3, start, PERIOD / 3), rel=0.001)


def test_drain_series_is_the_current_per_volt_of_drain_rise(tmp_path):
    conductance = (0.9e-3, 6e-3)
    write_records(tmp_path, polynomial(5.6e-3, 28e-3), lambda v: 0.0, drain=polynomial(*conductance))
    drain = switching.read(tmp_path, LO_HZ, VDD).drain_series
    for n in (0, 1, 2):
        expected = pulse(n, 0, PERIOD / 3) * np.array(conductance)
        assert drain[n, :2] == pytest.approx(expected, rel=2e-3, abs=2e-3 * abs(expected[0]))
    assert np.abs(drain[1, 2:]).max() < 1e-3 * abs(drain[1, 1])


def test_time_reference_is_the_lo_inputs_fall(tmp_path):
    coefficients = (5.6e-3, 28e-3)
    write_records(tmp_path, polynomial(*coefficients), lambda v: 0.0, fall=0.61e-9)
    series = switching.read(tmp_path, LO_HZ, VDD).series
    # the pulse starts at the fall, so the fundamental's phase is that of a pulse from zero
    expected = pulse(1, 0, PERIOD / 3) * coefficients[1]
    assert np.angle(series[1, 1] / expected) == pytest.approx(0, abs=2e-3)
    assert abs(series[1, 1]) == pytest.approx(abs(expected), rel=2e-3)


def test_series_reproduces_the_harmonics_between_the_measured_voltages(tmp_path):
    write_records(tmp_path, polynomial(5.6e-3, 28e-3, 20e-3), lambda v: 30e-12 * v + 5e-12)
    series = switching.read(tmp_path, LO_HZ, VDD).series
    for v in (-0.15, -0.08, 0.03, 0.13):
        for n in (1, 3):
            value = np.polynomial.polynomial.polyval(v, series[n])
            expected = (5.6e-3 + 28e-3 * v + 20e-3 * v * v) * pulse(n, 30e-12 * v + 5e-12, PERIOD / 3)
            assert abs(value - expected) < 2e-3 * abs(series[1, 1]) * 0.13


def test_product_level_of_a_known_cubic_term():
    series = np.zeros((18, 6), dtype=complex)
    series[1, 1] = 8e-3
    series[3, 3] = 8e-3 * 0.01 / 0.13 ** 2
    # a^3/8 * c33 against a/2 * c11: 0.01 / 4
    assert switching.product_dbc(series, 0.13) == pytest.approx(20 * np.log10(0.0025), abs=1e-9)
    series[3, 3] *= -2
    assert switching.product_dbc(series, 0.13) == pytest.approx(20 * np.log10(0.005), abs=1e-9)


def test_a_missing_record_fails(tmp_path):
    write_records(tmp_path, polynomial(5.6e-3, 28e-3), lambda v: 0.0)
    (tmp_path / "switching_5.txt").unlink()
    with pytest.raises(SwitchingError, match="cannot read"):
        switching.read(tmp_path, LO_HZ, VDD)


def test_a_garbled_record_fails(tmp_path):
    write_records(tmp_path, polynomial(5.6e-3, 28e-3), lambda v: 0.0, garble=500)
    with pytest.raises(SwitchingError, match="not numbers"):
        switching.read(tmp_path, LO_HZ, VDD)


def test_a_record_with_other_columns_fails(tmp_path):
    write_records(tmp_path, polynomial(5.6e-3, 28e-3), lambda v: 0.0)
    path = tmp_path / "switching_1.txt"
    path.write_text(path.read_text().replace("i(vsn)", "i(vout)", 1))
    with pytest.raises(SwitchingError, match="columns"):
        switching.read(tmp_path, LO_HZ, VDD)


def test_an_lo_input_that_never_falls_fails(tmp_path):
    write_records(tmp_path, polynomial(5.6e-3, 28e-3), lambda v: 0.0)
    path = tmp_path / "switching_0.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        row[5] = f"{VDD:.6e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(SwitchingError, match="does not fall"):
        switching.read(tmp_path, LO_HZ, VDD)


def test_too_few_gate_voltages_fail():
    with pytest.raises(SwitchingError, match="distinct gate voltages"):
        switching.fit([0.0, 0.05, -0.05, 0.1], np.ones((4, 18)))


def test_a_command_run_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.delenv(name, raising=False)
    assert switching.main([]) == 1
    assert "is not set" in capsys.readouterr().err


class FakeNgspice:
    def __init__(self, log, returncode=0, records=None):
        self.log, self.returncode, self.records = log, returncode, records

    def __call__(self, command, cwd):
        (cwd / "switching.log").write_text(self.log)
        if self.records:
            self.records(cwd)
        return type("Result", (), {"returncode": self.returncode})()


def test_a_run_writes_its_deck_and_returns_the_series(tmp_path, monkeypatch):
    log = "switching_points = 8\nswitching_drop_v = 0.04\n"
    records = lambda folder: write_records(folder, polynomial(5.6e-3, 28e-3), lambda v: 0.0)
    monkeypatch.setattr(ngspice.subprocess, "run", FakeNgspice(log, records=records))
    measured = switching.run(tmp_path, "/h/header.spice", "/n/cells.spice", "/pdk", LO_HZ, VDD)
    deck = (tmp_path / "switching.sp").read_text()
    assert ".include /h/header.spice" in deck and ".include /n/cells.spice" in deck
    assert ".param flo=5e+08" in deck and deck.rstrip().endswith(".end")
    assert np.load(tmp_path / "switching_series.npy") == pytest.approx(measured.series)


@pytest.mark.parametrize("log, returncode, message", [
    ("Error: unknown subckt\n", 1, "ngspice failed"),
    ("switching_points = 4\nswitching_drop_v = 0.04\n", 0, "did not finish"),
    ("switching_points = 8\nswitching_drop_v = 0.1\n", 0, "drain drop"),
])
def test_a_failed_or_short_simulation_fails(tmp_path, monkeypatch, log, returncode, message):
    records = lambda folder: write_records(folder, polynomial(5.6e-3, 28e-3), lambda v: 0.0)
    monkeypatch.setattr(ngspice.subprocess, "run", FakeNgspice(log, returncode, records))
    with pytest.raises((SwitchingError, ngspice.SimulationError), match=message):
        switching.run(tmp_path, "header", "netlist", "/pdk", LO_HZ, VDD)
