from pathlib import Path

import numpy as np
import pytest

from measure import window_fit
from measure.window_fit import FitError, Record
from model import multipath
from model.multipath import Device

CASES = Path(__file__).resolve().parent / "cases"
LO_PERIOD = 2e-9
VDD = 1.2
RAMP = 40e-12
CURRENT = 5.7e-3
GM = 29e-3
SWING = 0.13
STEP = 2e-12
START = 50e-9


def synthetic_record(devices_p=None, devices_n=None, node_gain=None, on_skew=None, off_skew=None,
                     skip_cycle=None):
    """Six linear path devices switched ideally on a 40 ps ramp, loaded like the bench."""
    devices_p = devices_p or [Device() for _ in range(6)]
    devices_n = devices_n or [Device() for _ in range(6)]
    node_gain = np.ones(6, dtype=complex) if node_gain is None else np.asarray(node_gain, dtype=complex)
    on_skew = np.zeros(6) if on_skew is None else np.asarray(on_skew)
    off_skew = np.zeros(6) if off_skew is None else np.asarray(off_skew)

    time = START + np.arange(int(round(32 * LO_PERIOD / STEP)) + 1) * STEP
    phase = 2 * np.pi * time / (32 * LO_PERIOD)
    gate = np.array([0.65 + SWING * np.real(node_gain[n] * np.exp(1j * (phase + n * np.pi / 3)))
                     for n in range(6)])

    switch = np.empty((6, len(time)))
    for k in range(6):
        since = (time - k * LO_PERIOD / 6 + LO_PERIOD / 2) % LO_PERIOD - LO_PERIOD / 2
        rising = np.clip((since - on_skew[k]) / RAMP + 0.5, 0, 1)
        falling = np.clip((LO_PERIOD / 3 + off_skew[k] - since) / RAMP + 0.5, 0, 1)
        switch[k] = rising * falling
        if skip_cycle is not None and k == skip_cycle[0]:
            cycle = np.floor((time - START) / LO_PERIOD)
            switch[k][cycle == skip_cycle[1]] = 0
    lo = VDD * (1 - switch)

    def drain(devices, nodes):
        total = np.zeros_like(time)
        for k, (device, node) in enumerate(zip(devices, nodes)):
            swing = SWING * np.real(node_gain[node] * np.exp(1j * (phase + node * np.pi / 3 + device.phase_rad)))
            total += switch[k] * device.gain * (CURRENT + GM * (swing + device.offset_v))
        return total

    pin_p = drain(devices_p, range(6))
    pin_n = drain(devices_n, [(k + 3) % 6 for k in range(6)])

    return loaded_record(time, pin_p, pin_n, lo, gate)


def loaded_record(time, pin_p, pin_n, lo=None, gate=None):
    """Record whose choke currents feed the given pin currents through the bench's resistors, load and pads."""
    omega = 2 * np.pi / LO_PERIOD
    baseband = 2 * np.pi / (32 * LO_PERIOD)
    outp = VDD - 0.15 * np.cos(omega * time + 0.3)
    outn = VDD + 0.15 * np.cos(omega * time + 0.3) + 0.01 * np.sin(baseband * time)
    slope_p = 0.15 * omega * np.sin(omega * time + 0.3)
    slope_n = -0.15 * omega * np.sin(omega * time + 0.3) + 0.01 * baseband * np.cos(baseband * time)
    parallel = 20 * omega * 1e-6
    load = (outp - outn) / 100
    choke_p = pin_p - (VDD - outp) / parallel + load + 150e-15 * slope_p
    choke_n = pin_n - (VDD - outn) / parallel - load + 150e-15 * slope_n
    idle = np.zeros((6, len(time)))
    return Record(time=time, vdd=np.full_like(time, VDD), outp=outp, outn=outn, choke_p=choke_p,
                  choke_n=choke_n, lo=idle if lo is None else lo, gate=idle if gate is None else gate)


def phasors(devices, nodes):
    """Each path's planted baseband phasor and DC current."""
    b = np.array([GM * SWING * d.gain * np.exp(1j * (n * np.pi / 3 + d.phase_rad)) for d, n in zip(devices, nodes)])
    dc = np.array([d.gain * (CURRENT + GM * d.offset_v) for d in devices])
    return b, dc


def image_phasor(b):
    return np.sum(np.conj(b) * np.exp(-1j * np.arange(6) * np.pi / 3))


def feedthrough_phasor(dc):
    return np.sum(dc * np.exp(-1j * np.arange(6) * np.pi / 3))


def mixed_devices(seed):
    generator = np.random.default_rng(seed)
    return [Device(gain=1 + 0.02 * generator.standard_normal(), phase_rad=0.02 * generator.standard_normal(),
                   offset_v=2e-3 * generator.standard_normal()) for _ in range(6)]


# PIN CURRENT

def test_pin_current_is_rebuilt_from_choke_resistors_load_and_pad():
    time = START + np.arange(20001) * STEP
    pin_p = 10e-3 + 2e-3 * np.sin(2 * np.pi * time / LO_PERIOD)
    pin_n = np.full_like(time, 8e-3)
    record = loaded_record(time, pin_p, pin_n)
    start = START + np.array([0.1e-9, 0.5e-9, 7.3e-9])
    stop = start + 0.25e-9
    means_p, means_n = window_fit.pin_current_means(record, LO_PERIOD, start, stop)
    expected_p = [np.mean(10e-3 + 2e-3 * np.sin(2 * np.pi * np.linspace(a, b, 20001) / LO_PERIOD))
                  for a, b in zip(start, stop)]
    assert means_p == pytest.approx(expected_p, abs=1e-8)
    assert means_n == pytest.approx(np.full(3, 8e-3), abs=1e-8)


def test_interval_mean_of_a_ramp_is_its_midpoint():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = 2 * time + 1
    assert window_fit.interval_mean(time, value, np.array([0.5]), np.array([3.5]))[0] == pytest.approx(5.0)
    with pytest.raises(FitError):
        window_fit.interval_mean(time, value, np.array([-1.0]), np.array([2.0]))


# EDGES

def test_skew_alone_gives_the_skew_and_no_gain_error():
    on_skew = np.array([0, 0, 0, 6e-12, 0, 0])
    fit = window_fit.fit_record(synthetic_record(on_skew=on_skew))
    timing = fit.timing
    assert timing.on_skew_s == pytest.approx(on_skew - on_skew.mean(), abs=0.1e-12)
    assert timing.off_skew_s == pytest.approx(np.zeros(6), abs=0.1e-12)
    assert timing.duty == pytest.approx(1 / 3 - 1e-12 / LO_PERIOD, abs=0.02e-12 / LO_PERIOD)
    assert timing.on_edge_s == pytest.approx(0.8 * RAMP, abs=0.5e-12)
    assert timing.lo_period_s == pytest.approx(LO_PERIOD, rel=1e-6)
    for device in fit.devices_p + fit.devices_n:
        assert device.gain == pytest.approx(1, abs=1e-5)
        assert device.phase_rad == pytest.approx(0, abs=1e-5)
        assert device.offset_v == pytest.approx(0, abs=1e-7)


def test_late_turn_off_is_an_off_skew():
    off_skew = np.array([0, -4e-12, 0, 0, 0, 0])
    timing = window_fit.fit_record(synthetic_record(off_skew=off_skew)).timing
    assert timing.off_skew_s == pytest.approx(off_skew - off_skew.mean(), abs=0.1e-12)
    assert timing.on_skew_s == pytest.approx(np.zeros(6), abs=0.1e-12)


def test_windows_hold_the_adjacent_pair():
    timing = window_fit.fit_record(synthetic_record()).timing
    expected = np.zeros((6, 6), dtype=bool)
    for w in range(6):
        expected[w, [w, (w - 1) % 6]] = True
    assert (timing.conducting == expected).all()
    assert (np.bincount(timing.window_label, minlength=6) >= 31).all()
    # the middle half of each sixth of the LO period, centred between the turn-ons
    widths = timing.window_stop_s - timing.window_start_s
    centres = (timing.window_stop_s + timing.window_start_s) / 2
    assert widths == pytest.approx(np.full(len(widths), LO_PERIOD / 12), abs=0.2e-12)
    since = (centres - timing.window_label * LO_PERIOD / 6) % LO_PERIOD
    assert since == pytest.approx(np.full(len(widths), LO_PERIOD / 12), abs=0.2e-12)


# WINDOW FIT

def test_one_device_plant_splits_five_sixths_and_one_sixth():
    devices = [Device() for _ in range(6)]
    devices[2] = Device(gain=1.03)
    fit = window_fit.fit_record(synthetic_record(devices_p=devices))
    nominal = GM * SWING * np.exp(1j * np.arange(6) * np.pi / 3)
    change = (fit.side_p.path_phasor - nominal) / nominal[2]
    expected = 0.03 * (np.eye(6)[2] - (-1.0) ** (np.arange(6) - 2) / 6)
    assert change == pytest.approx(expected, abs=2e-5)
    assert fit.side_n.path_phasor == pytest.approx(-nominal, abs=2e-5 * GM * SWING)


def test_pair_sums_image_and_feedthrough_equal_the_plant():
    devices_p, devices_n = mixed_devices(1), mixed_devices(2)
    fit = window_fit.fit_record(synthetic_record(devices_p=devices_p, devices_n=devices_n))
    for side, devices, nodes in ((fit.side_p, devices_p, np.arange(6)), (fit.side_n, devices_n, (np.arange(6) + 3) % 6)):
        b, dc = phasors(devices, nodes)
        scale = GM * SWING
        assert side.pair_sums == pytest.approx(b + np.roll(b, 1), abs=1e-5 * scale)
        assert side.pair_dc == pytest.approx(dc + np.roll(dc, 1), abs=1e-5 * CURRENT)
        assert image_phasor(side.path_phasor) == pytest.approx(image_phasor(b), abs=1e-5 * scale)
        assert feedthrough_phasor(side.path_dc) == pytest.approx(feedthrough_phasor(dc), abs=1e-5 * CURRENT)
        wanted = np.sum(side.path_phasor * np.exp(-1j * np.arange(6) * np.pi / 3))
        assert abs(wanted) > 5 * scale


def test_gain_error_alone_comes_back_as_gain():
    # a plant with no part that the window fit cannot see, in its phasors or its DC
    planted = 1 + 0.02 * np.cos(np.arange(6) * np.pi / 3)
    devices = [Device(gain=gain) for gain in planted]
    fit = window_fit.fit_record(synthetic_record(devices_n=devices))
    gains = np.array([device.gain for device in fit.devices_n])
    assert gains == pytest.approx(planted, abs=1e-5)
    assert [device.gain for device in fit.devices_p] == pytest.approx(np.ones(6), abs=1e-5)
    assert [device.offset_v for device in fit.devices_n] == pytest.approx(np.zeros(6), abs=1e-7)


def test_offsets_come_back_in_gate_volts():
    offsets = np.array([1e-3, 1e-3, 0, 0, 0, 0])
    devices = [Device(offset_v=offset) for offset in offsets]
    fit = window_fit.fit_record(synthetic_record(devices_p=devices))
    fitted = np.array([device.offset_v for device in fit.devices_p])
    assert fitted == pytest.approx(offsets - offsets.mean(), abs=2e-6)
    assert fit.gm_s == pytest.approx(GM, rel=1e-4)
    assert fit.amplitude_v == pytest.approx(SWING, rel=1e-4)


# NODE ERROR, MODEL AGAINST FIT

def model_image_dbc(params):
    bins = multipath.output_bins(params, [(1, 1.0, 0.0)], 32, 1 / (32 * LO_PERIOD), 33)
    return multipath.product_dbc(bins, 1, -1, 32)


def test_node_error_through_the_fit_gives_the_model_the_same_image():
    node_gain = np.ones(6, dtype=complex)
    node_gain[2] = 1.02 * np.exp(0.01j)
    common = dict(series=np.array([CURRENT, GM]), amplitude_v=SWING, on_edge_s=RAMP, off_edge_s=RAMP)
    direct = model_image_dbc(multipath.Params(node_gain=node_gain, **common))

    fit = window_fit.fit_record(synthetic_record(node_gain=node_gain), np.array([CURRENT, GM]))
    fitted = model_image_dbc(multipath.Params(devices_p=fit.devices_p, devices_n=fit.devices_n, **common))
    assert direct < -40
    assert fitted == pytest.approx(direct, abs=0.1)


# FAILURES

def test_missing_edge_fails():
    with pytest.raises(FitError, match="edge|order"):
        window_fit.fit_record(synthetic_record(skip_cycle=(4, 10)))


def test_short_record_fails():
    record = synthetic_record()
    short = Record(*(value[..., :len(record.time) // 4] for value in record))
    with pytest.raises(FitError, match="edges|LO periods"):
        window_fit.fit_record(short)


def test_nan_in_record_fails():
    record = synthetic_record()
    record.choke_p[500] = np.nan
    with pytest.raises(FitError, match="NaN"):
        window_fit.fit_record(record)


@pytest.mark.parametrize("name, message", [("mc_garbled_paths.txt", "not numbers"),
                                           ("mc_missing_column.txt", "no column xdut.l3"),
                                           ("mc_short_row.txt", "fields"),
                                           ("mc_absent.txt", "cannot read")])
def test_bad_record_file_fails(name, message):
    with pytest.raises(FitError, match=message):
        window_fit.read_record(CASES / name)


def test_record_file_reads_back():
    record = window_fit.read_record(CASES / "mc_paths_head.txt")
    assert record.lo.shape == (6, 4)
    assert record.choke_n[0] == pytest.approx(1.3040507911e-02)
    assert record.gate[5][0] == pytest.approx(8.7065527099e-01)
