import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spurs
from measure.spurs import RecordError

ROOT = Path(__file__).resolve().parents[1]
LO_HZ = 500e6
PERIOD = spurs.LO_PER_BASEBAND / LO_HZ
START = 30e-9
EDGE = 37.5e-12  # 0 to 100 % of a 30 ps 10-90 % edge


# SYNTHETIC RECORDS

def peak_volts(dbm):
    return np.sqrt(2 * spurs.LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def uneven_time(period=PERIOD, start=START, shortest=0.5e-12, longest=4e-12, breaks=(), seed=1):
    """Random steps, first sample at start, last exactly at start + period, breaks included."""
    rng = np.random.default_rng(seed)
    count = int(1.2 * period / ((shortest + longest) / 2))
    steps = rng.uniform(shortest, longest, count)
    offsets = np.concatenate(([0.0], np.cumsum(steps)))
    offsets = offsets[offsets < period - shortest]
    offsets = np.union1d(np.append(offsets, period), np.asarray(breaks) % period)
    return start + offsets


def tones(time, levels, period=PERIOD, start=START):
    """Sum of bins {bin: (peak or DC volts)}, each with its own phase."""
    value = np.zeros_like(time)
    for index, (number, volts) in enumerate(levels.items()):
        if number == 0:
            value += volts
        else:
            value += volts * np.cos(2 * np.pi * number * (time - start) / period + 0.7 * index)
    return value


def spur_record(spur_levels, wanted_dbm=-1.0):
    """Wanted tone plus spurs {bin: dBc}; a DC spur of X dBc carries V^2/R = X dBc of the wanted power."""
    wanted_volts = peak_volts(wanted_dbm)
    levels = {spurs.WANTED_BIN: wanted_volts}
    for number, dbc in spur_levels.items():
        ratio = 10 ** (dbc / 20)
        levels[number] = ratio * wanted_volts / np.sqrt(2) if number == 0 else ratio * wanted_volts
    time = uneven_time()
    return time, tones(time, levels)


def trapezoid(time, duty, lo_period, start=START):
    """1 V pulse train at the LO rate, ramps of EDGE centred on start and start + duty * lo_period."""
    phase = np.mod(time - start, lo_period)
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1) + np.clip((phase - lo_period + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((phase - duty * lo_period + EDGE / 2) / EDGE, 0, 1)
    return rise - fall


def trapezoid_amplitudes(duty, lo_period):
    """Single-sided amplitudes of bins 0 to BAND_TOP_BIN from the pulse train's Fourier series."""
    harmonic = np.arange(spurs.BAND_TOP_BIN + 1) / spurs.LO_PER_BASEBAND
    on_lo = np.mod(np.arange(spurs.BAND_TOP_BIN + 1), spurs.LO_PER_BASEBAND) == 0
    coefficient = duty * np.sinc(harmonic * duty) * np.sinc(harmonic * EDGE / lo_period)
    coefficient = coefficient * np.exp(-1j * np.pi * harmonic * duty) * on_lo
    coefficient[1:] *= 2
    return coefficient


def trapezoid_breaks(duty, lo_period, period):
    corners = np.array([-EDGE / 2, EDGE / 2, duty * lo_period - EDGE / 2, duty * lo_period + EDGE / 2])
    return (corners[None, :] + lo_period * np.arange(round(period / lo_period))[:, None]).ravel()


def write_wrdata(path, time, value):
    """Two column pairs as ngspice wrdata writes them."""
    with open(path, "w") as handle:
        for moment, volts in zip(time, value):
            handle.write(f" {moment:.8e} {volts: .8e} {moment:.8e} {2 * volts: .8e} \n")


# WANTED TONE

@pytest.mark.parametrize("dbm", [0.0, -4.0, 3.5])
def test_wanted_power_into_load(dbm):
    time = uneven_time()
    result = spurs.measure(time, tones(time, {spurs.WANTED_BIN: peak_volts(dbm)}))
    assert result.wanted_dbm == pytest.approx(dbm, abs=0.005)


def test_wanted_absolute_level():
    time = uneven_time()
    result = spurs.measure(time, 0.2 * np.cos(2 * np.pi * 33 * (time - START) / PERIOD))
    assert result.wanted_dbm == pytest.approx(10 * np.log10(0.2 ** 2 / 200 / 1e-3), abs=0.005)
    assert result.wanted_dbm == pytest.approx(-6.990, abs=0.005)


# UNWANTED PRODUCTS

@pytest.mark.parametrize("volts_sign", [1, -1])
def test_dc_spur(volts_sign):
    time, value = spur_record({0: -40.0})
    wanted_volts = peak_volts(-1.0)
    value = value - 10 ** (-40 / 20) * wanted_volts / np.sqrt(2) * (1 - volts_sign)
    result = spurs.measure(time, value)
    assert result.spur_bin == 0
    assert result.spur_mhz == 0.0
    assert result.spur_dbc == pytest.approx(-40.0, abs=0.01)


def test_top_of_band_spur():
    result = spurs.measure(*spur_record({144: -37.0}))
    assert result.spur_bin == 144
    assert result.spur_mhz == pytest.approx(4.5 * LO_HZ / 1e6, abs=1e-6)
    assert result.spur_dbc == pytest.approx(-37.0, abs=0.01)


@pytest.mark.parametrize("dc_dbc, top_dbc, worst_bin", [(-42.0, -38.0, 144), (-38.0, -42.0, 0)])
def test_band_ends_in_both_orders(dc_dbc, top_dbc, worst_bin):
    result = spurs.measure(*spur_record({0: dc_dbc, 144: top_dbc}))
    assert result.spur_bin == worst_bin
    assert result.spur_dbc == pytest.approx(-38.0, abs=0.01)


@pytest.mark.parametrize("lo_dbc, above_dbc, worst_bin", [(-45.0, -41.0, 34), (-41.0, -45.0, 32)])
def test_beside_the_carrier_in_both_orders(lo_dbc, above_dbc, worst_bin):
    result = spurs.measure(*spur_record({32: lo_dbc, 34: above_dbc, 31: -50.0}))
    assert result.spur_bin == worst_bin
    assert result.spur_mhz == pytest.approx(worst_bin * LO_HZ / 32 / 1e6, abs=1e-6)
    assert result.spur_dbc == pytest.approx(-41.0, abs=0.01)
    assert result.loft_dbc == pytest.approx(lo_dbc, abs=0.01)
    assert result.image_dbc == pytest.approx(-50.0, abs=0.01)


def test_image_and_feedthrough_not_swapped():
    result = spurs.measure(*spur_record({31: -36.0, 32: -47.0}))
    assert result.image_dbc == pytest.approx(-36.0, abs=0.01)
    assert result.loft_dbc == pytest.approx(-47.0, abs=0.01)
    assert result.spur_bin == 31


@pytest.mark.parametrize("first_dbc, second_dbc, worst_bin", [(-39.0, -44.0, 5), (-44.0, -39.0, 120)])
def test_worst_picked_in_either_order(first_dbc, second_dbc, worst_bin):
    result = spurs.measure(*spur_record({5: first_dbc, 120: second_dbc, 70: -60.0}))
    assert result.spur_bin == worst_bin
    assert result.spur_dbc == pytest.approx(-39.0, abs=0.01)


def test_product_above_band_ignored():
    result = spurs.measure(*spur_record({145: -10.0, 100: -52.0}))
    assert result.spur_bin == 100
    assert result.spur_dbc == pytest.approx(-52.0, abs=0.01)


def test_carrier_not_counted_as_spur():
    result = spurs.measure(*spur_record({}))
    assert result.spur_bin != spurs.WANTED_BIN
    assert result.spur_dbc < -100


# RESAMPLING ERROR WITH 30 PS EDGES

@pytest.mark.parametrize("lo_hz", [50e6, 500e6, 1e9])
def test_square_lo_known_fourier_series(lo_hz):
    lo_period = 1 / lo_hz
    period = spurs.LO_PER_BASEBAND * lo_period
    duty = 1 / 3
    wanted_volts = 0.4
    time = uneven_time(period, shortest=1e-12, longest=6e-12, breaks=trapezoid_breaks(duty, lo_period, period))

    # pulse train as tall as the carrier, exact between its corners: what is left is the grid's own error
    square = wanted_volts * trapezoid(time, duty, lo_period)
    expected = wanted_volts * trapezoid_amplitudes(duty, lo_period)
    error = np.abs(spurs.phasors(time, square, time[0], period) - expected).max()
    assert 20 * np.log10(error / wanted_volts) < -100

    value = wanted_volts * np.sin(2 * np.pi * 33 * (time - START) / period) + square
    result = spurs.measure(time, value)
    fundamental = 2 * duty * np.sinc(duty) * np.sinc(EDGE / lo_period)
    assert result.spur_bin == spurs.LO_BIN
    assert result.spur_mhz == pytest.approx(lo_hz / 1e6, abs=1e-6)
    assert result.spur_dbc == pytest.approx(20 * np.log10(fundamental), abs=0.002)
    assert result.loft_dbc == result.spur_dbc


def test_square_lo_edge_sets_harmonics():
    # 1/3 duty removes 3 fLO, the 37.5 ps ramps pull 4 fLO below the ideal pulse train
    lo_period = 1 / LO_HZ
    duty = 1 / 3
    time = uneven_time(breaks=trapezoid_breaks(duty, lo_period, PERIOD))
    value = 0.4 * np.cos(2 * np.pi * 33 * (time - START) / PERIOD) + 0.1 * trapezoid(time, duty, lo_period)
    amplitudes = np.abs(spurs.phasors(time, value, time[0], PERIOD))
    assert amplitudes[96] < 1e-6
    ideal_fourth = 0.1 * 2 * duty * abs(np.sinc(4 * duty))
    edge_loss = np.sinc(4 * EDGE / lo_period)
    assert amplitudes[128] == pytest.approx(ideal_fourth * edge_loss, rel=1e-4)
    assert amplitudes[128] / ideal_fourth < 1 - 1e-3


def test_start_time_and_phase_do_not_matter():
    time, value = spur_record({7: -43.0, 90: -48.0})
    shifted = spurs.measure(time + 123.4e-9, value)
    result = spurs.measure(time, value)
    assert shifted.spur_bin == result.spur_bin == 7
    assert np.allclose(shifted[:5], result[:5], rtol=0, atol=1e-6)


# SETTLING

def two_periods(seed=2):
    first = uneven_time(seed=seed)
    second = uneven_time(start=START + PERIOD, seed=seed + 1)
    return np.union1d(first, second)


def test_settling_of_decaying_offset():
    time = two_periods()
    wanted_volts = 0.4
    offset, decay = 0.02, PERIOD / 3
    elapsed = time - START
    value = wanted_volts * np.cos(2 * np.pi * 33 * elapsed / PERIOD) + offset * np.exp(-elapsed / decay)

    # the DC bin of the change: offset (1 - q) times the mean of exp(-t / decay) over a period
    q = np.exp(-PERIOD / decay)
    change_volts = offset * (1 - q) * decay / PERIOD * (1 - q)
    expected = 10 * np.log10((change_volts ** 2 / spurs.LOAD_OHM) / (wanted_volts ** 2 / (2 * spurs.LOAD_OHM)))
    assert spurs.settling_dbc(time, value) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("degrees", [1.0, 0.1])
def test_settling_sees_phase_step(degrees):
    first = uneven_time(seed=4)[:-1]
    first = np.append(first, START + PERIOD - 0.1e-12)
    second = uneven_time(start=START + PERIOD, seed=5)
    time = np.concatenate((first, second))
    step = np.where(time >= START + PERIOD, np.radians(degrees), 0.0)
    value = 0.3 * np.cos(2 * np.pi * 33 * (time - START) / PERIOD + step)
    expected = 20 * np.log10(2 * np.sin(np.radians(degrees) / 2))
    assert spurs.settling_dbc(time, value) == pytest.approx(expected, abs=0.01)


def test_settled_record_agrees():
    time = two_periods()
    levels = {33: 0.4, 31: 0.004, 0: 0.01, 144: 0.002}
    assert spurs.settling_dbc(time, tones(time, levels)) < -90


# BAD INPUT

def good_record():
    return spur_record({32: -45.0})


@pytest.mark.parametrize("damage", ["short", "nan_value", "nan_time", "inf", "repeated_time", "reversed", "units_ns", "no_wanted"])
def test_bad_record_raises(damage):
    time, value = good_record()
    time, value = time.copy(), value.copy()
    if damage == "short":
        time, value = time[:63], value[:63]
        time[-1] = time[0] + PERIOD
    elif damage == "nan_value":
        value[500] = np.nan
    elif damage == "nan_time":
        time[500] = np.nan
    elif damage == "inf":
        value[-1] = np.inf
    elif damage == "repeated_time":
        time[700] = time[699]
    elif damage == "reversed":
        time[700], time[701] = time[701], time[700]
    elif damage == "units_ns":
        time = time * 1e9
    elif damage == "no_wanted":
        value = np.zeros_like(value)
    with pytest.raises(RecordError):
        spurs.measure(time, value)


def test_settling_needs_two_periods_of_samples():
    time, value = good_record()
    with pytest.raises(RecordError):
        spurs.settling_dbc(time[:100], value[:100])


def run_cli(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "measure.spurs", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    time, value = spur_record({0: -44.0, 144: -39.0, 31: -47.0, 32: -51.0}, wanted_dbm=-2.0)
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    run = run_cli(signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == ["wanted_dbm", "spur_dbc", "spur_mhz", "image_dbc", "loft_dbc"]
    assert float(figures["wanted_dbm"]) == pytest.approx(-2.0, abs=0.01)
    assert float(figures["spur_dbc"]) == pytest.approx(-39.0, abs=0.01)
    assert float(figures["spur_mhz"]) == pytest.approx(2250.0, abs=0.01)
    assert float(figures["image_dbc"]) == pytest.approx(-47.0, abs=0.01)
    assert float(figures["loft_dbc"]) == pytest.approx(-51.0, abs=0.01)

    by_path = run_cli(str(tmp_path / "vdiff.txt"))
    assert by_path.returncode == 0 and by_path.stdout == run.stdout



def test_cli_settling_mode(tmp_path):
    time = two_periods()
    elapsed = time - START
    value = 0.4 * np.cos(2 * np.pi * 33 * elapsed / PERIOD) + 0.02 * np.exp(-elapsed / (PERIOD / 3))
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    run = run_cli("--settling", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    name, number = run.stdout.strip().split(" = ")
    assert name == "settling_dbc"
    assert float(number) == pytest.approx(spurs.settling_dbc(time, value), abs=0.001)

    missing = run_cli("--settling", str(tmp_path / "missing.txt"))
    assert missing.returncode != 0

GARBLED = {
    "header": "time v(outp)-v(outn)\n",
    "word": "{t} abc\n",
    "one_column": "{t}\n",
    "nan": "{t} nan\n",
    "repeat": "{t} 0.0\n",
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_cli_rejects_garbled_file(tmp_path, kind):
    time, value = good_record()
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    lines = (tmp_path / "vdiff.txt").read_text().splitlines(keepends=True)
    lines.insert(300, GARBLED[kind].format(t=lines[299].split()[0]))
    (tmp_path / "vdiff.txt").write_text("".join(lines))
    run = run_cli(signoff_dir=tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("spurs: ")


@pytest.mark.parametrize("case", ["no_file", "no_signoff_dir", "empty", "short"])
def test_cli_fails_without_record(tmp_path, case):
    if case == "no_file":
        run = run_cli(signoff_dir=tmp_path)
    elif case == "no_signoff_dir":
        run = run_cli()
    elif case == "empty":
        (tmp_path / "vdiff.txt").write_text("")
        run = run_cli(signoff_dir=tmp_path)
    else:
        time, value = good_record()
        write_wrdata(tmp_path / "vdiff.txt", time[::500], value[::500])
        run = run_cli(str(tmp_path / "vdiff.txt"))
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("spurs: ")


# OTHER RATIOS

RATIOS = [spurs.Ratio(10, 1), spurs.Ratio(65, 2), spurs.Ratio(200, 1)]


def ratio_record(ratio, spur_levels, wanted_dbm=-1.0, lo_hz=LO_HZ):
    """Record 1/f0 long holding ratio.lo_bin LO periods: wanted tone plus spurs {bin: dBc}."""
    period = ratio.lo_bin / lo_hz
    wanted_volts = peak_volts(wanted_dbm)
    levels = {ratio.wanted_bin: wanted_volts}
    for number, dbc in spur_levels.items():
        volts = 10 ** (dbc / 20) * wanted_volts
        levels[number] = volts / np.sqrt(2) if number == 0 else volts
    time = uneven_time(period)
    return time, tones(time, levels, period=period)


def ratio_bins(ratio, spur_levels, wanted_dbm=-1.0):
    """Single-sided amplitudes of bins 0 to one past the band top, as the model gives them."""
    wanted_volts = peak_volts(wanted_dbm)
    amplitudes = np.zeros(ratio.band_top_bin + 2, dtype=complex)
    amplitudes[ratio.wanted_bin] = wanted_volts * np.exp(0.3j)
    for number, dbc in spur_levels.items():
        volts = 10 ** (dbc / 20) * wanted_volts
        amplitudes[number] = volts / np.sqrt(2) if number == 0 else volts * np.exp(-1.1j * number)
    return amplitudes


def test_ratio_bins():
    assert spurs.Ratio() == (32, 1)
    assert (spurs.Ratio().wanted_bin, spurs.Ratio().image_bin, spurs.Ratio().band_top_bin) == (33, 31, 144)
    ratio = spurs.Ratio(65, 2)
    assert (ratio.wanted_bin, ratio.image_bin, ratio.band_top_bin) == (67, 63, 292)
    assert spurs.Ratio(10, 1).band_top_bin == 45


@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("dc_dbc, top_dbc, worst_end", [(-42.0, -38.0, "top"), (-38.0, -42.0, "dc")])
def test_ratio_band_ends_in_both_orders(ratio, dc_dbc, top_dbc, worst_end):
    top = ratio.band_top_bin
    worst_bin = top if worst_end == "top" else 0
    f0 = LO_HZ / ratio.lo_bin
    for result in (spurs.measure(*ratio_record(ratio, {0: dc_dbc, top: top_dbc, top + 1: -5.0}), *ratio),
                   spurs.judge(ratio_bins(ratio, {0: dc_dbc, top: top_dbc, top + 1: -5.0}), f0, *ratio)):
        assert result.spur_bin == worst_bin
        assert result.spur_dbc == pytest.approx(-38.0, abs=0.01)
        assert result.spur_mhz == pytest.approx(worst_bin * f0 / 1e6, abs=1e-6)
        assert result.wanted_dbm == pytest.approx(-1.0, abs=0.005)


@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("image_dbc, lo_dbc", [(-36.0, -47.0), (-47.0, -36.0)])
def test_ratio_image_and_feedthrough(ratio, image_dbc, lo_dbc):
    levels = {ratio.image_bin: image_dbc, ratio.lo_bin: lo_dbc, ratio.wanted_bin + 1: -60.0}
    f0 = LO_HZ / ratio.lo_bin
    for result in (spurs.measure(*ratio_record(ratio, levels), *ratio),
                   spurs.judge(ratio_bins(ratio, levels), f0, *ratio)):
        assert result.image_dbc == pytest.approx(image_dbc, abs=0.01)
        assert result.loft_dbc == pytest.approx(lo_dbc, abs=0.01)
        assert result.spur_bin == (ratio.image_bin if image_dbc > lo_dbc else ratio.lo_bin)
        assert result.spur_dbc == pytest.approx(-36.0, abs=0.01)


def test_ratio_record_read_at_the_wrong_ratio_loses_the_tone():
    ratio = spurs.Ratio(65, 2)
    time, value = ratio_record(ratio, {ratio.image_bin: -40.0})
    right = spurs.measure(time, value, *ratio)
    wrong = spurs.measure(time, value)
    assert right.wanted_dbm == pytest.approx(-1.0, abs=0.005)
    assert wrong.wanted_dbm < -100


def test_judge_agrees_with_measure_at_default_ratio():
    time, value = spur_record({5: -39.0, 31: -44.0, 144: -41.0})
    period = spurs.record_period(time, value)
    from_bins = spurs.judge(spurs.phasors(time, value, time[0], period), 1 / period)
    assert from_bins == spurs.measure(time, value)


@pytest.mark.parametrize("text, expected", [("32", (32, 1)), ("65/2", (65, 2)), (" 200 ", (200, 1)), ("10/3", (10, 3))])
def test_parse_ratio(text, expected):
    assert spurs.parse_ratio(text) == expected


@pytest.mark.parametrize("text", ["", "abc", "32/0", "0", "1", "65/65", "2/3", "3.5", "-32", "32/", "/2", "65/2/1", "0x20"])
def test_garbled_ratio_raises(text):
    with pytest.raises(RecordError):
        spurs.parse_ratio(text)


@pytest.mark.parametrize("damage", ["short", "nan", "two_d", "no_wanted", "f0_zero", "f0_nan", "float_bin", "bb_above_lo"])
def test_judge_rejects_bad_bins(damage):
    ratio = spurs.Ratio(10, 1)
    amplitudes = ratio_bins(ratio, {0: -40.0})
    f0, lo_bin, bb_bin = LO_HZ / 10, 10, 1
    if damage == "short":
        amplitudes = amplitudes[:ratio.band_top_bin]
    elif damage == "nan":
        amplitudes[7] = np.nan
    elif damage == "two_d":
        amplitudes = np.vstack((amplitudes, amplitudes))
    elif damage == "no_wanted":
        amplitudes[ratio.wanted_bin] = 0
    elif damage == "f0_zero":
        f0 = 0.0
    elif damage == "f0_nan":
        f0 = np.nan
    elif damage == "float_bin":
        lo_bin = 10.0
    elif damage == "bb_above_lo":
        bb_bin = 11
    with pytest.raises(RecordError):
        spurs.judge(amplitudes, f0, lo_bin, bb_bin)


@pytest.mark.parametrize("option", [["--ratio", "65/2"], ["--ratio=65/2"]])
def test_cli_ratio(tmp_path, option):
    ratio = spurs.Ratio(65, 2)
    time, value = ratio_record(ratio, {0: -44.0, ratio.band_top_bin: -39.0, ratio.image_bin: -47.0,
                                       ratio.lo_bin: -51.0}, wanted_dbm=-2.0)
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    run = run_cli(*option, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["wanted_dbm"]) == pytest.approx(-2.0, abs=0.01)
    assert float(figures["spur_dbc"]) == pytest.approx(-39.0, abs=0.01)
    assert float(figures["spur_mhz"]) == pytest.approx(292 * LO_HZ / 65 / 1e6, abs=0.01)
    assert float(figures["image_dbc"]) == pytest.approx(-47.0, abs=0.01)
    assert float(figures["loft_dbc"]) == pytest.approx(-51.0, abs=0.01)


def test_cli_default_ratio_is_32(tmp_path):
    time, value = spur_record({31: -47.0, 144: -39.0})
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    assert run_cli("--ratio", "32", signoff_dir=tmp_path).stdout == run_cli(signoff_dir=tmp_path).stdout


def test_cli_settling_at_a_ratio(tmp_path):
    ratio = spurs.Ratio(10, 1)
    period = ratio.lo_bin / LO_HZ
    time = np.union1d(uneven_time(period, seed=7), uneven_time(period, start=START + period, seed=8))
    elapsed = time - START
    value = 0.4 * np.cos(2 * np.pi * ratio.wanted_bin * elapsed / period) + 0.02 * np.exp(-elapsed / (period / 3))
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    run = run_cli("--settling", "--ratio", "10", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    expected = spurs.settling_dbc(time, value, *ratio)
    assert float(run.stdout.split(" = ")[1]) == pytest.approx(expected, abs=0.001)
    assert expected > -40


@pytest.mark.parametrize("arguments", [["--ratio", "abc"], ["--ratio"], ["--ratio", "32/0"], ["--ratio=65/2.5"],
                                       ["--rate", "32"], ["--ratio", "1/2"]])
def test_cli_rejects_garbled_ratio(tmp_path, arguments):
    time, value = good_record()
    write_wrdata(tmp_path / "vdiff.txt", time, value)
    run = run_cli(*arguments, signoff_dir=tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("spurs: ")
