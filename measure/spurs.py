import os
import sys
from typing import NamedTuple

import numpy as np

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


class RecordError(ValueError):
    pass


class Spurs(NamedTuple):
    wanted_dbm: float
    spur_dbc: float
    spur_mhz: float
    image_dbc: float
    loft_dbc: float
    spur_bin: int


def read_record(path):
    """Time and value, the first two columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numbers: {line.strip()[:60]!r}") from None
        if len(values) < 2:
            raise RecordError(f"{path} line {number} has fewer than 2 columns")
        rows.append(values[:2])
    if not rows:
        raise RecordError(f"{path} holds no samples")

    time, value = np.array(rows).T
    return time, value


def record_period(time, value, periods=1):
    """Baseband period T of a record holding that many periods, after checking it."""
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
    lo_hz = LO_PER_BASEBAND / period
    if not LO_RANGE_HZ[0] <= lo_hz <= LO_RANGE_HZ[1]:
        raise RecordError(f"a period of {period:.4g} s means fLO = {lo_hz:.4g} Hz, outside "
                          f"{LO_RANGE_HZ[0]:.0e} to {LO_RANGE_HZ[1]:.0e} Hz")
    return period


def phasors(time, value, start, period):
    """Single-sided complex amplitudes of bins 0 to BAND_TOP_BIN over [start, start + period)."""
    points = max(MIN_GRID_POINTS, 1 << int(np.ceil(np.log2(period / GRID_STEP))))
    grid = start + period * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, value))[:BAND_TOP_BIN + 1] / points
    spectrum[1:] *= 2
    return spectrum


def bin_power(amplitudes):
    """Power in watts that each single-sided amplitude delivers to LOAD_OHM."""
    power = np.abs(amplitudes) ** 2 / (2 * LOAD_OHM)
    power[0] *= 2  # a DC level V delivers V^2/R
    return power


def measure(time, value):
    """Wanted tone and unwanted products of a record of one baseband period."""
    period = record_period(time, value)
    power = bin_power(phasors(time, value, time[0], period))
    wanted = power[WANTED_BIN]
    if wanted <= 0:
        raise RecordError("record holds no wanted tone")

    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10(power / wanted)
    unwanted = dbc.copy()
    unwanted[WANTED_BIN] = -np.inf
    worst = int(np.argmax(unwanted))
    return Spurs(wanted_dbm=float(10 * np.log10(wanted / 1e-3)),
                 spur_dbc=float(dbc[worst]),
                 spur_mhz=worst / period / 1e6,
                 image_dbc=float(dbc[IMAGE_BIN]),
                 loft_dbc=float(dbc[LO_BIN]),
                 spur_bin=worst)


def settling_dbc(time, value):
    """Largest in-band change between two consecutive baseband periods, relative to the wanted tone."""
    period = record_period(time, value, periods=2)
    first = phasors(time, value, time[0], period)
    second = phasors(time, value, time[0] + period, period)
    wanted = bin_power(second)[WANTED_BIN]
    if wanted <= 0:
        raise RecordError("record holds no wanted tone")
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(bin_power(second - first).max() / wanted))


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    settling = "--settling" in arguments
    if settling:
        arguments.remove("--settling")
    try:
        if len(arguments) > 1:
            raise RecordError("usage: python3 -m measure.spurs [--settling] [vdiff.txt]")
        if arguments:
            path = arguments[0]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "vdiff.txt")
        else:
            raise RecordError("SIGNOFF_DIR is not set and no file was given")
        record = read_record(path)
        result = settling_dbc(*record) if settling else measure(*record)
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
