import os
import re
import sys
from typing import NamedTuple

import numpy as np

from measure import ngspice

# bench ratio fLO / fBB = 32, one baseband period a record
LO_PER_BASEBAND = 32
LO_BIN = LO_PER_BASEBAND
IMAGE_BIN = LO_PER_BASEBAND - 1
WANTED_BIN = LO_PER_BASEBAND + 1
BAND_TOP_BIN = LO_PER_BASEBAND * 9 // 2  # 4.5 fLO
LOAD_OHM = 100.0
MIN_POINTS = 64
LO_RANGE_HZ = (1e6, 20e9)

# The output has 30 ps edges. On a 1 ps grid their aliases stay below -100 dBc
# even for a square LO as large as the carrier, at any fLO from 50 MHz to 1 GHz.
GRID_STEP = 1e-12
MIN_GRID_POINTS = 8192

USAGE = "usage: python3 -m measure.spurs [--settling] [--ratio LO or LO/BB] [vdiff.txt]"


class RecordError(ValueError):
    pass


class Spurs(NamedTuple):
    wanted_dbm: float
    spur_dbc: float
    spur_mhz: float
    image_dbc: float
    loft_dbc: float
    spur_bin: int


class Ratio(NamedTuple):
    """fLO = lo_bin * f0 and fBB = bb_bin * f0, f0 the inverse of the record length."""
    lo_bin: int = LO_PER_BASEBAND
    bb_bin: int = 1

    @property
    def wanted_bin(self):
        return self.lo_bin + self.bb_bin

    @property
    def image_bin(self):
        return self.lo_bin - self.bb_bin

    @property
    def band_top_bin(self):
        return self.lo_bin * 9 // 2


def checked_ratio(lo_bin, bb_bin):
    for name, number in (("lo_bin", lo_bin), ("bb_bin", bb_bin)):
        if isinstance(number, bool) or not isinstance(number, (int, np.integer)):
            raise RecordError(f"{name} must be an integer, not {number!r}")
    if not 0 < bb_bin < lo_bin:
        raise RecordError(f"bins lo {lo_bin} and bb {bb_bin} need 0 < bb < lo, so the image lies above DC")
    return Ratio(int(lo_bin), int(bb_bin))


def parse_ratio(text):
    """Ratio from '32' (fBB = fLO/32) or '65/2' (65 LO periods in 2 baseband periods)."""
    match = re.fullmatch(r"\s*(\d+)\s*(?:/\s*(\d+)\s*)?", text)
    if not match:
        raise RecordError(f"ratio {text!r} is not LO or LO/BB in whole numbers")
    return checked_ratio(int(match.group(1)), int(match.group(2) or 1))


# RECORD

def read_record(path):
    """Time and value, the first two columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, values in ngspice.numeric_rows(lines, path, RecordError):
        if len(values) < 2:
            raise RecordError(f"{path} line {number} has fewer than 2 columns")
        rows.append(values[:2])
    if not rows:
        raise RecordError(f"{path} holds no samples")

    time, value = np.array(rows).T
    return time, value


def record_period(time, value, periods=1, lo_bin=LO_BIN):
    """Record length 1/f0 of a record holding that many of them, after checking it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise RecordError("time and value must be vectors of one length")
    if len(time) < MIN_POINTS * periods:
        raise RecordError(f"{len(time)} samples, fewer than {MIN_POINTS * periods}")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise RecordError("record holds NaN or infinite samples")
    steps = np.diff(time)
    if (steps <= 0).any():
        raise RecordError(f"time does not increase after sample {np.argmax(steps <= 0) + 1}")

    period = (time[-1] - time[0]) / periods
    lo_hz = lo_bin / period
    if not LO_RANGE_HZ[0] <= lo_hz <= LO_RANGE_HZ[1]:
        raise RecordError(f"a record of {period:.4g} s holding {lo_bin} LO periods means fLO = {lo_hz:.4g} Hz, "
                          f"outside {LO_RANGE_HZ[0]:.0e} to {LO_RANGE_HZ[1]:.0e} Hz")
    return period


def phasors(time, value, start, period, top_bin=BAND_TOP_BIN):
    """Single-sided complex amplitudes of bins 0 to top_bin over [start, start + period)."""
    points = max(MIN_GRID_POINTS, 1 << int(np.ceil(np.log2(period / GRID_STEP))),
                 1 << int(np.ceil(np.log2(8 * (top_bin + 1)))))
    grid = start + period * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, value))[:top_bin + 1] / points
    spectrum[1:] *= 2
    return spectrum


# SPECTRUM

def bin_power(amplitudes):
    """Power in watts that each single-sided amplitude delivers to LOAD_OHM."""
    power = np.abs(amplitudes) ** 2 / (2 * LOAD_OHM)
    power[0] *= 2  # a DC level V delivers V^2/R
    return power


def judge(amplitudes, f0_hz, lo_bin=LO_BIN, bb_bin=1):
    """Wanted tone and unwanted products of single-sided bin amplitudes of V(OUTP) - V(OUTN)."""
    ratio = checked_ratio(lo_bin, bb_bin)
    if not (np.isfinite(f0_hz) and f0_hz > 0):
        raise RecordError(f"bin width {f0_hz!r} Hz is not a positive number")
    amplitudes = np.asarray(amplitudes)
    if amplitudes.ndim != 1 or len(amplitudes) <= ratio.band_top_bin:
        raise RecordError(f"need a vector of bins 0 to {ratio.band_top_bin}, got shape {amplitudes.shape}")
    amplitudes = amplitudes[:ratio.band_top_bin + 1]
    if not np.isfinite(amplitudes).all():
        raise RecordError("spectrum holds NaN or infinite bins")

    power = bin_power(amplitudes)
    wanted = power[ratio.wanted_bin]
    if wanted <= 0:
        raise RecordError("record holds no wanted tone")
    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10(power / wanted)
    unwanted = dbc.copy()
    unwanted[ratio.wanted_bin] = -np.inf
    worst = int(np.argmax(unwanted))
    return Spurs(wanted_dbm=float(10 * np.log10(wanted / 1e-3)),
                 spur_dbc=float(dbc[worst]),
                 spur_mhz=worst * f0_hz / 1e6,
                 image_dbc=float(dbc[ratio.image_bin]),
                 loft_dbc=float(dbc[ratio.lo_bin]),
                 spur_bin=worst)


def measure(time, value, lo_bin=LO_BIN, bb_bin=1):
    """Wanted tone and unwanted products of a record 1/f0 long."""
    ratio = checked_ratio(lo_bin, bb_bin)
    period = record_period(time, value, lo_bin=ratio.lo_bin)
    amplitudes = phasors(time, value, time[0], period, ratio.band_top_bin)
    return judge(amplitudes, 1 / period, *ratio)


def settling_dbc(time, value, lo_bin=LO_BIN, bb_bin=1):
    """Largest in-band change between two consecutive records, relative to the wanted tone."""
    ratio = checked_ratio(lo_bin, bb_bin)
    period = record_period(time, value, periods=2, lo_bin=ratio.lo_bin)
    first = phasors(time, value, time[0], period, ratio.band_top_bin)
    second = phasors(time, value, time[0] + period, period, ratio.band_top_bin)
    wanted = bin_power(second)[ratio.wanted_bin]
    if wanted <= 0:
        raise RecordError("record holds no wanted tone")
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(bin_power(second - first).max() / wanted))


# COMMAND LINE

def parse_arguments(arguments):
    settling = False
    ratio = Ratio()
    paths = []
    remaining = list(arguments)
    while remaining:
        argument = remaining.pop(0)
        if argument == "--settling":
            settling = True
        elif argument == "--ratio":
            if not remaining:
                raise RecordError(f"--ratio needs a value; {USAGE}")
            ratio = parse_ratio(remaining.pop(0))
        elif argument.startswith("--ratio="):
            ratio = parse_ratio(argument.split("=", 1)[1])
        elif argument.startswith("-"):
            raise RecordError(f"unknown option {argument}; {USAGE}")
        else:
            paths.append(argument)
    if len(paths) > 1:
        raise RecordError(USAGE)
    return settling, ratio, paths


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        settling, ratio, paths = parse_arguments(arguments)
        if paths:
            path = paths[0]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "vdiff.txt")
        else:
            raise RecordError("SIGNOFF_DIR is not set and no file was given")
        record = read_record(path)
        result = settling_dbc(*record, *ratio) if settling else measure(*record, *ratio)
    except RecordError as error:
        print(f"spurs: {error}", file=sys.stderr)
        return 1

    if settling:
        print(f"settling_dbc = {result:.3f}")
        return 0
    for name in ("wanted_dbm", "spur_dbc", "spur_mhz", "image_dbc", "loft_dbc"):
        print(f"{name} = {getattr(result, name):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
