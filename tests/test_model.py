from dataclasses import replace
from math import comb

import numpy as np
import pytest

from measure import spurs
from model import multipath
from model.multipath import Device, Load, Params

LO_HZ = 500e6
LO_BIN = 32
F0 = LO_HZ / LO_BIN
TOP_BIN = 17 * LO_BIN + 8
GM = 0.0294  # three slices of 9.8 mS
AMPLITUDE = 0.13

# Made up for the tests: smooth, about the size of one path device, not from a bench.
SMOOTH_SERIES = np.array([4.5e-3, GM, 0.06, -0.25, 0.3, 0.9])


def linear(**changes):
    return Params(series=np.array([4.5e-3, GM]), amplitude_v=AMPLITUDE, **changes)


def smooth(**changes):
    return Params(series=SMOOTH_SERIES.copy(), amplitude_v=AMPLITUDE, **changes)


def single_tone_current(params, lo_bin=LO_BIN, bb_bin=1, top_bin=TOP_BIN):
    return multipath.drain_bins(params, [(bb_bin, 1.0, 0.0)], lo_bin, LO_HZ / lo_bin, top_bin)


def at(bins, k_lo, m_bb, lo_bin=LO_BIN, bb_bin=1):
    return abs(bins[multipath.product_bin(k_lo, m_bb, lo_bin, bb_bin)])


def pulse_magnitude(n, duty=1 / 3):
    """|S_n| of an ideal pulse of that duty."""
    return abs(np.sin(np.pi * n * duty)) / (np.pi * n)


def baseband_harmonic(series, amplitude, m):
    """Two-sided coefficient of exp(j m w t) in sum c_p (a cos w t)^p."""
    m = abs(m)
    return sum(c * amplitude ** p * comb(p, (p - m) // 2) / 2 ** p
               for p, c in enumerate(series) if p >= m and (p - m) % 2 == 0)


def hand_impedance(f_hz, lo_hz=LO_HZ):
    """Choke as its parallel equivalent, beside Rp, the pad and half the 100 ohm load."""
    resistance, reactance = 0.5, 2 * np.pi * f_hz * 1e-6
    square = resistance ** 2 + reactance ** 2
    conductance = 1 / 50 + 1 / (20 * 2 * np.pi * lo_hz * 1e-6) + resistance / square
    susceptance = 2 * np.pi * f_hz * 150e-15 - reactance / square
    return 1 / (conductance + 1j * susceptance)


def surviving(n, m):
    """Multipath (n = 6j + m), balance (odd m) and 1/3 duty (n not a multiple of 3)."""
    return (n - m) % 6 == 0 and m % 2 == 1 and n % 3 != 0


# SWITCHING PULSE

def test_ideal_third_duty_pulse():
    pulse = multipath.pulse_coefficients(LO_HZ)
    assert pulse[0] == pytest.approx(1 / 3)
    assert abs(pulse[1]) == pytest.approx(np.sqrt(3) / (2 * np.pi), rel=1e-12)
    assert abs(pulse[5]) == pytest.approx(abs(pulse[1]) / 5, rel=1e-12)
    assert np.abs(pulse[3::3]).max() < 1e-15
    # on for the first third of the period: S_1 = (1 - exp(-j 2 pi / 3)) / (j 2 pi)
    assert pulse[1] == pytest.approx((1 - np.exp(-2j * np.pi / 3)) / (2j * np.pi), abs=1e-15)


def test_pulse_with_unequal_edges_against_integration():
    on_edge, off_edge, duty = 60e-12, 150e-12, 0.35
    period = 1 / LO_HZ
    points = 400000
    time = (np.arange(points) + 0.5) / points * period - period / 4
    rise = np.clip(time / on_edge + 0.5, 0, 1)
    fall = np.clip((time - duty * period) / off_edge + 0.5, 0, 1)
    pulse_wave = rise - fall
    order = np.arange(18)
    expected = (pulse_wave[None, :] * np.exp(-2j * np.pi * order[:, None] * time / period)).mean(axis=1)

    pulse = multipath.pulse_coefficients(LO_HZ, duty, on_edge, off_edge)
    assert np.abs(pulse - expected).max() < 1e-8
    swapped = multipath.pulse_coefficients(LO_HZ, duty, off_edge, on_edge)
    assert np.abs(swapped - expected).max() > 1e-3


def test_equal_edges_keep_third_harmonic_out():
    equal = multipath.pulse_coefficients(LO_HZ, 1 / 3, 80e-12, 80e-12)
    unequal = multipath.pulse_coefficients(LO_HZ, 1 / 3, 40e-12, 120e-12)
    assert abs(equal[3]) < 1e-16
    assert abs(unequal[3]) > 1e-3


# LOAD

def test_load_impedance_at_lo():
    impedance = Load().impedance(LO_HZ, LO_HZ)
    assert impedance == pytest.approx(hand_impedance(LO_HZ), rel=1e-12)
    assert impedance.real == pytest.approx(49.96, abs=0.01)
    assert impedance.imag == pytest.approx(-0.38, abs=0.01)


def test_load_impedance_at_dc_and_with_output_resistance():
    assert Load().impedance(0.0, LO_HZ) == pytest.approx(1 / (1 / 0.5 + 1 / 50 + 1 / (20 * 2 * np.pi * LO_HZ * 1e-6)))
    loaded = Load(output_ohm=50.0).impedance(LO_HZ, LO_HZ)
    assert loaded == pytest.approx(1 / (1 / hand_impedance(LO_HZ) + 1 / 50), rel=1e-12)
    frequencies = np.array([0.0, LO_HZ, 3 * LO_HZ])
    assert Load().impedance(frequencies, LO_HZ).shape == (3,)


# EQUAL PATHS

def test_linear_model_wanted_level_and_nothing_else():
    params = linear()
    current = single_tone_current(params)
    voltage = multipath.output_bins(params, [(1, 1.0, 0.0)], LO_BIN, F0, TOP_BIN)

    wanted_current = 6 * (2 * np.sin(np.pi / 3) / np.pi) * GM * AMPLITUDE
    wanted_volts = wanted_current * abs(hand_impedance(LO_HZ + F0))
    assert abs(current[LO_BIN + 1]) == pytest.approx(wanted_current, rel=1e-12)
    assert abs(voltage[LO_BIN + 1]) == pytest.approx(wanted_volts, rel=1e-9)

    figures = multipath.tone_figures(params, LO_HZ)
    assert figures.wanted_dbm == pytest.approx(10 * np.log10(wanted_volts ** 2 / 200 / 1e-3), abs=1e-6)
    assert figures.image_dbc < -250
    assert figures.loft_dbc < -250
    for m in (-3, -1, 1, 3):
        assert multipath.product_dbc(voltage, 3, m, LO_BIN) < -250
    assert figures.spur_dbc < -250  # nothing else survives up to 4.5 fLO


def test_cancellation_rule_over_the_lattice():
    lo_bin = 64
    params = smooth()
    current = single_tone_current(params, lo_bin=lo_bin, top_bin=17 * lo_bin + 5)
    carrier = abs(current[lo_bin + 1])
    for n in range(18):
        for m in range(-5, 6):
            level = at(current, n, m, lo_bin) / carrier
            if n == 0 and m <= 0:
                continue
            if surviving(n, m):
                hand = (pulse_magnitude(n) * abs(baseband_harmonic(SMOOTH_SERIES, AMPLITUDE, m))
                        / (pulse_magnitude(1) * abs(baseband_harmonic(SMOOTH_SERIES, AMPLITUDE, 1))))
                assert level == pytest.approx(hand, rel=1e-9), (n, m)
            else:
                assert level < 1e-13, (n, m)


def test_named_products():
    lo_bin = 64
    current = single_tone_current(smooth(), lo_bin=lo_bin, top_bin=8 * lo_bin)
    carrier = at(current, 1, 1, lo_bin)
    c1, c3, c5 = SMOOTH_SERIES[1], SMOOTH_SERIES[3], SMOOTH_SERIES[5]
    fundamental = c1 * AMPLITUDE + 3 / 4 * c3 * AMPLITUDE ** 3 + 10 / 16 * c5 * AMPLITUDE ** 5

    assert at(current, 5, -1, lo_bin) / carrier == pytest.approx(1 / 5, rel=1e-9)
    assert at(current, 7, 1, lo_bin) / carrier == pytest.approx(1 / 7, rel=1e-9)
    assert at(current, 1, -5, lo_bin) / carrier == pytest.approx(c5 * AMPLITUDE ** 5 / 16 / fundamental, rel=1e-9)
    for k_lo, m_bb in ((5, 1), (7, -1), (1, 3), (1, -3), (2, 2), (3, 3), (1, 0), (0, 1)):
        assert at(current, k_lo, m_bb, lo_bin) / carrier < 1e-13, (k_lo, m_bb)

    without_fifth = replace(smooth(), series=SMOOTH_SERIES[:5])
    current = single_tone_current(without_fifth, lo_bin=lo_bin, top_bin=8 * lo_bin)
    assert at(current, 1, -5, lo_bin) / at(current, 1, 1, lo_bin) < 1e-13


# MISMATCH

def with_path(params, path, **fields):
    devices_p = [replace(device) for device in params.devices_p]
    devices_n = [replace(device) for device in params.devices_n]
    devices_p[path] = replace(devices_p[path], **fields)
    devices_n[path] = replace(devices_n[path], **fields)
    return replace(params, devices_p=devices_p, devices_n=devices_n)


@pytest.mark.parametrize("path", [0, 2, 5])
def test_one_path_gain_error_gives_image(path):
    epsilon = 0.02
    current = single_tone_current(with_path(linear(), path, gain=1 + epsilon))
    ratio = at(current, 1, -1) / at(current, 1, 1)
    assert ratio == pytest.approx(epsilon / (6 + epsilon), rel=1e-9)
    assert ratio == pytest.approx(epsilon / 6, rel=0.01)


def test_one_device_gain_error_gives_half_the_image():
    params = linear()
    params.devices_n[3] = Device(gain=1.02)
    current = single_tone_current(params)
    assert at(current, 1, -1) / at(current, 1, 1) == pytest.approx(0.02 / 12.02, rel=1e-9)


@pytest.mark.parametrize("path, skew_s", [(4, 3e-12), (1, -5e-12)])
def test_one_path_skew_gives_image(path, skew_s):
    params = linear()
    params.on_skew_s[path] = skew_s
    params.off_skew_s[path] = skew_s
    current = single_tone_current(params)
    delta = 2 * np.pi * LO_HZ * skew_s
    ratio = at(current, 1, -1) / at(current, 1, 1)
    assert ratio == pytest.approx(2 * abs(np.sin(delta / 2)) / abs(5 + np.exp(-1j * delta)), rel=1e-9)
    assert ratio == pytest.approx(abs(delta) / 6, rel=0.01)


def test_one_path_baseband_phase_gives_image():
    theta = 0.01
    current = single_tone_current(with_path(linear(), 3, phase_rad=theta))
    ratio = at(current, 1, -1) / at(current, 1, 1)
    assert ratio == pytest.approx(2 * np.sin(theta / 2) / abs(5 + np.exp(1j * theta)), rel=1e-9)


@pytest.mark.parametrize("direction, image_ratio", [(1, 2 * np.sin(0.01) / 6), (-1, 0.0)])
def test_late_lo_and_advanced_baseband(direction, image_ratio):
    # a later turn-on lags the LO, so with a baseband lead the carrier is untouched and the image doubles
    theta = 0.01
    params = with_path(linear(), 2, phase_rad=theta)
    params.on_skew_s[2] = params.off_skew_s[2] = direction * theta / (2 * np.pi * LO_HZ)
    current = single_tone_current(params)
    assert at(current, 1, -1) / at(current, 1, 1) == pytest.approx(image_ratio, rel=1e-6, abs=1e-13)


@pytest.mark.parametrize("node", [0, 4])
def test_node_gain_reaches_both_devices_on_its_node(node):
    rotation = 1.03 * np.exp(0.02j)
    params = linear()
    params.node_gain[node] = rotation
    by_node = single_tone_current(params)

    params = linear()
    params.devices_p[node] = Device(gain=1.0, phase_rad=0.02)
    params.devices_n[(node + 3) % 6] = Device(gain=1.0, phase_rad=0.02)
    params.node_gain[node] = 1.03
    by_device = single_tone_current(params)
    assert np.abs(by_node - by_device).max() < 1e-15
    assert at(by_node, 1, -1) > 1e-5


@pytest.mark.parametrize("kind", ["gain", "baseband", "lo"])
def test_image_statistics_follow_eq6(kind):
    sigma, draws, paths = 0.01, 1500, 6
    rng = np.random.default_rng(6)
    powers = []
    for errors in rng.normal(0, sigma, (draws, paths - 1)):
        params = linear()
        for path, error in enumerate(errors, 1):
            if kind == "gain":
                params = with_path(params, path, gain=1 + error)
            elif kind == "baseband":
                params = with_path(params, path, phase_rad=error)
            else:
                params.on_skew_s[path] = params.off_skew_s[path] = error / (2 * np.pi * LO_HZ)
        current = single_tone_current(params, top_bin=LO_BIN + 1)
        powers.append((at(current, 1, -1) / at(current, 1, 1)) ** 2)
    # path 0 is the reference, as in eq. 6: E = (N - 1) sigma^2 / N^2
    expected = (paths - 1) * sigma ** 2 / paths ** 2
    assert np.mean(powers) == pytest.approx(expected, rel=0.1)


def test_offset_gives_lo_feedthrough():
    offset = 2e-3
    params = linear()
    params.devices_p[1] = Device(offset_v=offset)
    voltage = multipath.output_bins(params, [(1, 1.0, 0.0)], LO_BIN, F0, TOP_BIN)
    current = single_tone_current(params)
    assert at(current, 1, 0) / at(current, 1, 1) == pytest.approx(offset / (6 * AMPLITUDE), rel=1e-9)
    load_ratio = abs(hand_impedance(LO_HZ)) / abs(hand_impedance(LO_HZ + F0))
    assert multipath.product_dbc(voltage, 1, 0, LO_BIN) == pytest.approx(
        20 * np.log10(offset / (6 * AMPLITUDE) * load_ratio), abs=1e-6)


def test_offset_common_to_a_path_pair_cancels():
    params = with_path(linear(), 1, offset_v=2e-3)
    current = single_tone_current(params)
    assert at(current, 1, 0) / at(current, 1, 1) < 1e-13


@pytest.mark.parametrize("duty", [0.34, 0.325])
def test_duty_error_needs_third_order_term(duty):
    current = single_tone_current(linear(duty=duty))
    assert at(current, 3, 3) / at(current, 1, 1) < 1e-13

    series = np.array([4.5e-3, GM, 0.0, -0.25])
    current = single_tone_current(Params(series=series, amplitude_v=AMPLITUDE, duty=duty))
    a = AMPLITUDE
    hand = (pulse_magnitude(3, duty) * abs(series[3]) * a ** 3 / 4
            / (pulse_magnitude(1, duty) * (series[1] * a + 3 / 4 * series[3] * a ** 3)))
    assert at(current, 3, 3) / at(current, 1, 1) == pytest.approx(hand, rel=1e-9)
    assert at(current, 3, -3) / at(current, 1, 1) == pytest.approx(hand, rel=1e-9)


# TWO TONES

def test_two_tone_third_order_intermodulation():
    lo_bin, first, second, scale = 320, 10, 11, 0.5
    series = np.array([4.5e-3, GM, 0.06, -0.25])
    params = Params(series=series, amplitude_v=AMPLITUDE)
    tones = [(first, scale, 0.3), (second, scale, -1.1)]
    current = multipath.drain_bins(params, tones, lo_bin, LO_HZ / lo_bin, 2 * lo_bin)

    swing = scale * AMPLITUDE
    carrier = series[1] * swing + 9 / 4 * series[3] * swing ** 3
    hand = 3 / 4 * abs(series[3]) * swing ** 3 / carrier
    assert abs(current[lo_bin + 2 * first - second]) / abs(current[lo_bin + first]) == pytest.approx(hand, rel=1e-9)
    assert abs(current[lo_bin + 2 * second - first]) / abs(current[lo_bin + second]) == pytest.approx(hand, rel=1e-9)

    # second-order products and the images stay cancelled
    for number in (lo_bin + second - first, lo_bin - (second - first), lo_bin + first + second,
                   lo_bin - first, lo_bin - 2 * first + second):
        assert abs(current[number]) / abs(current[lo_bin + first]) < 1e-13, number


# SWITCHING SERIES

def mismatched():
    params = smooth(on_edge_s=40e-12, off_edge_s=55e-12, duty=0.34)
    params.on_skew_s[:] = [0, 2e-12, -1e-12, 3e-12, 0, -2e-12]
    params.off_skew_s[:] = [1e-12, 0, -3e-12, 2e-12, 1e-12, 0]
    params.node_gain[2] = 1.01 * np.exp(0.004j)
    params.devices_p[4] = Device(gain=0.99, phase_rad=0.003, offset_v=1e-3)
    params.devices_n[0] = Device(gain=1.015, offset_v=-2e-3)
    return params


def test_switching_series_from_static_product_is_exact():
    params = mismatched()
    tones = [(1, 1.0, 0.2)]
    static = multipath.output_bins(params, tones, LO_BIN, F0, TOP_BIN)
    params.switching_series = multipath.static_switching_series(params, LO_HZ)
    assert params.switching_series.shape == (18, len(SMOOTH_SERIES))
    product = multipath.output_bins(params, tones, LO_BIN, F0, TOP_BIN)
    assert np.abs(product - static).max() <= 1e-12 * np.abs(static).max()


def test_switching_series_terms_land_on_their_products():
    carrier, fifth, third = 0.01, 0.002, 0.05
    switching = np.zeros((18, 4), dtype=complex)
    switching[1, 1] = carrier   # v exp(j wLO t)
    switching[5, 1] = fifth     # v exp(j 5 wLO t)
    switching[3, 3] = third     # v^3 exp(j 3 wLO t)
    current = single_tone_current(linear(switching_series=switching))

    # each term of 12 devices, single-sided: 2 * 12 * weight * (a/2 or a^3/8)
    assert at(current, 1, 1) == pytest.approx(12 * carrier * AMPLITUDE, rel=1e-9)
    assert at(current, 5, -1) == pytest.approx(12 * fifth * AMPLITUDE, rel=1e-9)
    assert at(current, 3, 3) == pytest.approx(3 * third * AMPLITUDE ** 3, rel=1e-9)
    assert at(current, 3, -3) == pytest.approx(3 * third * AMPLITUDE ** 3, rel=1e-9)
    assert at(current, 5, 1) < 1e-15
    assert at(current, 1, -1) < 1e-15


# TIME DOMAIN

def time_domain_current(params, tones, lo_bin, points):
    """i_P - i_N sampled over one record, each pulse built from its 17 harmonics."""
    lo_hz = lo_bin * F0
    angle = 2 * np.pi * np.arange(points) / points
    time = angle / (2 * np.pi * F0)
    total = np.zeros(points)
    for side, devices in ((1, params.devices_p), (-1, params.devices_n)):
        for path, device in enumerate(devices):
            node = path if side == 1 else (path + 3) % 6
            phasor = params.node_gain[node] * np.exp(1j * (device.phase_rad + node * np.pi / 3))
            gate = device.offset_v + params.amplitude_v * sum(
                scale * np.real(phasor * np.exp(1j * (number * angle + phase))) for number, scale, phase in tones)
            width = params.duty + (params.off_skew_s[path] - params.on_skew_s[path]) * lo_hz
            pulse = multipath.pulse_coefficients(lo_hz, width, params.on_edge_s, params.off_edge_s)
            since_on = time - path / (6 * lo_hz) - params.on_skew_s[path]
            order = np.arange(1, 18)
            switching = pulse[0].real + 2 * np.real(
                pulse[1:, None] * np.exp(2j * np.pi * order[:, None] * lo_hz * since_on)).sum(axis=0)
            total += side * device.gain * np.polyval(params.series[::-1], gate) * switching
    amplitudes = np.fft.rfft(total) / points
    amplitudes[1:] *= 2
    return amplitudes


@pytest.mark.parametrize("lo_bin, tones", [(32, [(1, 1.0, 0.0)]), (3, [(2, 1.0, 0.4)]), (5, [(2, 0.6, 0.0), (3, 0.5, 1.0)])])
def test_against_time_domain(lo_bin, tones):
    params = mismatched()
    top_bin = 17 * lo_bin + 5 * max(number for number, _, _ in tones)
    expected = time_domain_current(params, tones, lo_bin, 4 * top_bin)[:top_bin + 1]
    current = multipath.drain_bins(params, tones, lo_bin, F0, top_bin)
    assert np.abs(current - expected).max() < 1e-12 * np.abs(expected).max()


# LONG SPECTRA AND THE SPUR FINDER

@pytest.mark.parametrize("lo_hz, lo_bin, bb_bin", [(1e9, 1000, 1), (50e6, 50, 1), (500e6, 65, 2), (500e6, 200, 1)])
def test_long_spectra(lo_hz, lo_bin, bb_bin):
    params = with_path(linear(), 2, gain=1.02)
    f0 = lo_hz / lo_bin
    voltage = multipath.output_bins(params, [(bb_bin, 1.0, 0.0)], lo_bin, f0, 17 * lo_bin + 2 * bb_bin)
    wanted_current = 6 * (2 * np.sin(np.pi / 3) / np.pi) * GM * AMPLITUDE * (1 + 0.02 / 6)
    wanted_volts = wanted_current * abs(hand_impedance(lo_hz + bb_bin * f0, lo_hz))
    assert abs(voltage[lo_bin + bb_bin]) == pytest.approx(wanted_volts, rel=1e-9)
    image_ratio = abs(hand_impedance(lo_hz - bb_bin * f0, lo_hz) / hand_impedance(lo_hz + bb_bin * f0, lo_hz))
    assert multipath.product_dbc(voltage, 1, -1, lo_bin, bb_bin) == pytest.approx(
        20 * np.log10(0.02 / 6.02 * image_ratio), abs=1e-6)
    seventh_ratio = abs(hand_impedance(7 * lo_hz + bb_bin * f0, lo_hz) / hand_impedance(lo_hz + bb_bin * f0, lo_hz))
    assert multipath.product_dbc(voltage, 7, 1, lo_bin, bb_bin) == pytest.approx(
        20 * np.log10(seventh_ratio / 7), abs=0.01)

    # the gain error also lets the baseband through at fBB, on the pulse's mean of 1/3
    baseband_ratio = abs(hand_impedance(bb_bin * f0, lo_hz) / hand_impedance(lo_hz + bb_bin * f0, lo_hz))
    baseband_dbc = 20 * np.log10(0.02 / 6.02 * (1 / 3) / (np.sqrt(3) / (2 * np.pi)) * baseband_ratio)
    assert multipath.product_dbc(voltage, 0, 1, lo_bin, bb_bin) == pytest.approx(baseband_dbc, abs=1e-6)

    figures = multipath.tone_figures(params, lo_hz, lo_bin, bb_bin)
    assert figures.image_dbc == pytest.approx(multipath.product_dbc(voltage, 1, -1, lo_bin, bb_bin), abs=1e-9)
    worst = max((figures.image_dbc, lo_bin - bb_bin), (baseband_dbc, bb_bin))
    assert figures.spur_bin == worst[1]
    assert figures.spur_dbc == pytest.approx(worst[0], abs=1e-6)


def test_model_spectrum_reads_like_a_record():
    params = mismatched()
    top = spurs.BAND_TOP_BIN
    voltage = multipath.output_bins(params, [(1, 1.0, 0.0)], LO_BIN, F0, top)
    points = 1 << 16
    time = np.arange(points + 1) / points / F0
    number = np.arange(1, top + 1)
    value = voltage[0].real + (np.abs(voltage[1:, None])
                               * np.cos(2 * np.pi * number[:, None] * F0 * time + np.angle(voltage[1:, None]))).sum(axis=0)
    from_record = spurs.measure(time, value)
    from_bins = multipath.tone_figures(params, LO_HZ)
    assert from_record.spur_bin == from_bins.spur_bin
    assert np.allclose(from_record[:5], from_bins[:5], rtol=0, atol=1e-3)


# BAD INPUT

BAD_PARAMS = {
    "series_2d": lambda p: replace(p, series=np.ones((2, 2))),
    "series_nan": lambda p: replace(p, series=np.array([1e-3, np.nan])),
    "series_empty": lambda p: replace(p, series=np.array([])),
    "amplitude_nan": lambda p: replace(p, amplitude_v=np.nan),
    "duty_zero": lambda p: replace(p, duty=0.0),
    "duty_one": lambda p: replace(p, duty=1.0),
    "duty_above": lambda p: replace(p, duty=1.2),
    "duty_negative": lambda p: replace(p, duty=-0.3),
    "edge_negative": lambda p: replace(p, on_edge_s=-1e-12),
    "edges_overlap": lambda p: replace(p, on_edge_s=0.8e-9, off_edge_s=0.8e-9),
    "skew_shape": lambda p: replace(p, on_skew_s=np.zeros(5)),
    "skew_nan": lambda p: replace(p, off_skew_s=np.array([0, 0, np.nan, 0, 0, 0])),
    "node_gain_shape": lambda p: replace(p, node_gain=np.ones(7)),
    "devices_count": lambda p: replace(p, devices_n=[Device()] * 5),
    "device_nan": lambda p: replace(p, devices_p=[Device(gain=np.nan)] + [Device()] * 5),
    "switching_rows": lambda p: replace(p, switching_series=np.ones((17, 2))),
    "switching_nan": lambda p: replace(p, switching_series=np.full((18, 2), np.nan)),
    "harmonics_zero": lambda p: replace(p, harmonics=0),
    "load_negative": lambda p: replace(p, load=Load(load_ohm=-100.0)),
}


@pytest.mark.parametrize("damage", sorted(BAD_PARAMS))
def test_bad_params_raise(damage):
    params = BAD_PARAMS[damage](linear())
    with pytest.raises(ValueError):
        multipath.output_bins(params, [(1, 1.0, 0.0)], LO_BIN, F0, TOP_BIN)


@pytest.mark.parametrize("tones, lo_bin, f0, top_bin", [
    ([], LO_BIN, F0, TOP_BIN),
    ([(0, 1.0, 0.0)], LO_BIN, F0, TOP_BIN),
    ([(1.5, 1.0, 0.0)], LO_BIN, F0, TOP_BIN),
    ([(1, np.nan, 0.0)], LO_BIN, F0, TOP_BIN),
    ([(1, 1.0)], LO_BIN, F0, TOP_BIN),
    ([(1, 1.0, 0.0)], 0, F0, TOP_BIN),
    ([(1, 1.0, 0.0)], 32.0, F0, TOP_BIN),
    ([(1, 1.0, 0.0)], LO_BIN, -F0, TOP_BIN),
    ([(1, 1.0, 0.0)], LO_BIN, np.nan, TOP_BIN),
    ([(1, 1.0, 0.0)], LO_BIN, F0, -1),
])
def test_bad_call_raises(tones, lo_bin, f0, top_bin):
    with pytest.raises(ValueError):
        multipath.output_bins(linear(), tones, lo_bin, f0, top_bin)


def test_bad_ratio_for_figures_raises():
    with pytest.raises(ValueError):
        multipath.tone_figures(linear(), LO_HZ, 32, 32)
