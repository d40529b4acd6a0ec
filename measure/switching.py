import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
HARMONICS = 17
ORDER = 5
DRIVES = 4  # drives of benches/switching.inc, zero first
POINTS = 2 * DRIVES  # each drive with the drains at the supply, then DROP_V below it
DROP_V = 0.04
COLUMNS = ("time", "i(vsp)", "i(vsn)", "v(g0)", "v(g3)", "v(l0)", "v(l3)")
GRID = 4096  # samples of one LO period
MIN_SAMPLES_PER_PERIOD = 200
LO_RANGE_HZ = (1e6, 20e9)

DECK = """\
pohx6 switching series, fLO {flo:g} Hz
.include {header}
.include {netlist}
.option method=gear klu
.param flo={flo:g}
.include {root}/benches/switching.inc
.end
"""


class SwitchingError(ValueError):
    pass


class Switching(NamedTuple):
    series: np.ndarray  # complex (HARMONICS + 1, ORDER + 1), A/V^p, time from the LO input's fall
    drain_series: np.ndarray  # the same per volt of drain rise, A/V^(p+1)
    gate_dc_v: float
    gate_v: np.ndarray  # each record's gate voltage minus the gate DC
    residual_a: float  # worst misfit of a harmonic over the records
    side_difference_a: float  # worst difference between the A and B devices' harmonics


def read_record(path):
    """Columns of one wrdata record of the bench, by name."""
    return ngspice.read_table(path, COLUMNS, SwitchingError)


def falling_crossing(time, voltage, level, start):
    """Last instant at or after start where voltage falls through level."""
    above = voltage > level
    found = np.nonzero(above[:-1] & ~above[1:] & (time[:-1] >= start))[0]
    if not len(found):
        raise SwitchingError("the LO input does not fall through VDD/2 in the record's last two periods")
    index = found[-1]
    fraction = (voltage[index] - level) / (voltage[index] - voltage[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def device_harmonics(time, current, turn_on, lo_hz, harmonics=HARMONICS):
    """Coefficients c[n] of exp(j n wLO (t - turn_on)), n = 0..H, of one device's current."""
    # Paths k and k+3 share the drain half a period apart, so the device owns the half
    # period that starts T/12 before its turn-on and ends in the gap before the other's.
    period = 1 / lo_hz
    grid = time[-1] - period + period * np.arange(GRID) / GRID
    phase = np.mod(grid - turn_on + period / 12, period)
    own = np.where(phase < period / 2, np.interp(grid, time, current), 0.0)
    order = np.arange(harmonics + 1)
    rotation = np.exp(-2j * np.pi * np.outer(order, grid - turn_on) / period)
    return rotation @ own / GRID


def record_harmonics(record, lo_hz, vdd):
    """(gate voltage, harmonics) of the four devices of one record, before the gate DC is removed."""
    time = record["time"]
    period = 1 / lo_hz
    steps = np.diff(time)
    if (steps <= 0).any():
        raise SwitchingError("time does not increase")
    if time[-1] - time[0] < 2 * period or period / steps.max() < MIN_SAMPLES_PER_PERIOD:
        raise SwitchingError("the record is shorter than two LO periods or too coarse")
    last = time >= time[-1] - period
    gate0 = float(record["v(g0)"][last].mean())
    gate3 = float(record["v(g3)"][last].mean())
    start = time[-1] - 2 * period
    on0 = falling_crossing(time, record["v(l0)"], vdd / 2, start)
    on3 = falling_crossing(time, record["v(l3)"], vdd / 2, start)
    spacing = np.mod(on3 - on0, period) / period
    if abs(spacing - 0.5) > 0.05:
        raise SwitchingError(f"LO inputs 0 and 3 fall {spacing:.3f} of a period apart, not half")
    side_p, side_n = record["i(vsp)"], record["i(vsn)"]
    # A of path k sits on node k, B of path k on node k+3
    return [(gate0, device_harmonics(time, side_p, on0, lo_hz), "A"),
            (gate3, device_harmonics(time, side_p, on3, lo_hz), "A"),
            (gate0, device_harmonics(time, side_n, on3, lo_hz), "B"),
            (gate3, device_harmonics(time, side_n, on0, lo_hz), "B")]


def fit(gate_v, harmonics, order=ORDER):
    """Series c[n, p] of v^p from harmonics c[n] at gate voltages v, with the worst misfit."""
    gate_v = np.asarray(gate_v, dtype=float)
    harmonics = np.asarray(harmonics, dtype=complex)
    distinct = len(np.unique(np.round(gate_v, 6)))
    if distinct < order + 1:
        raise SwitchingError(f"{distinct} distinct gate voltages, fewer than {order + 1}")
    scale = np.abs(gate_v).max()
    basis = (gate_v[:, None] / scale) ** np.arange(order + 1)
    solution, *_ = np.linalg.lstsq(basis, harmonics, rcond=None)
    residual = float(np.abs(basis @ solution - harmonics).max())
    series = solution.T / scale ** np.arange(order + 1)
    return series, residual


def measure(records, lo_hz, vdd, order=ORDER):
    """Switching and drain series of one path device from the bench's records, zero drive first."""
    if not LO_RANGE_HZ[0] <= lo_hz <= LO_RANGE_HZ[1]:
        raise SwitchingError(f"fLO {lo_hz:.4g} Hz is outside {LO_RANGE_HZ[0]:.0e} to {LO_RANGE_HZ[1]:.0e} Hz")
    if len(records) != POINTS:
        raise SwitchingError(f"{len(records)} records, not {POINTS}")
    devices = [device for record in records for device in record_harmonics(record, lo_hz, vdd)]
    gate_dc = float(np.mean([gate for gate, _, _ in devices[:4]]))
    gate_v = np.array([gate - gate_dc for gate, _, _ in devices])
    harmonics = np.array([values for _, values, _ in devices])
    held = slice(0, 4 * DRIVES)
    dropped = slice(4 * DRIVES, 8 * DRIVES)
    series, residual = fit(gate_v[held], harmonics[held], order)
    series_dropped, residual_dropped = fit(gate_v[dropped], harmonics[dropped], order)

    side = np.array([device[2] for device in devices[held]])
    side_difference = float(np.abs(harmonics[held][side == "A"] - harmonics[held][side == "B"]).max())
    return Switching(series=series, drain_series=(series - series_dropped) / DROP_V, gate_dc_v=gate_dc,
                     gate_v=gate_v[held][side == "A"], residual_a=max(residual, residual_dropped),
                     side_difference_a=side_difference)


def read(run_dir, lo_hz, vdd, points=POINTS):
    run_dir = Path(run_dir)
    records = [read_record(run_dir / f"switching_{index}.txt") for index in range(points)]
    return measure(records, lo_hz, vdd)


def product_dbc(series, amplitude_v, lo_order=3, baseband_order=3):
    """Level of lo_order fLO + baseband_order fBB from the series alone, six ideal paths, flat load."""
    def term(n, m):
        total = 0j
        for p in range(abs(m), series.shape[1], 2):
            ways = math.comb(p, (p + m) // 2)
            total += series[n, p] * amplitude_v ** p * ways / 2 ** p
        return total
    return float(20 * np.log10(abs(term(lo_order, baseband_order)) / abs(term(1, 1))))


def run(run_dir, header, netlist, pdk_root, lo_hz=500e6, vdd=None):
    """Simulate the bench through signoff's header and netlist, and return the switching series."""
    run_dir = Path(run_dir)
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        raise SwitchingError("the supply voltage is not known (SIGNOFF_VDD)")
    deck = DECK.format(flo=lo_hz, header=header, netlist=netlist, root=ROOT)
    log = ngspice.run(run_dir, "switching", deck, pdk_root,
                      outputs=[f"switching_{index}.txt" for index in range(POINTS)])
    log_path = run_dir / "switching.log"
    if not re.search(rf"^switching_points = {POINTS}$", log, re.M):
        raise SwitchingError(f"the bench did not finish its {POINTS} drives; see {log_path}")
    drop = re.search(r"^switching_drop_v = (\S+)$", log, re.M)
    if not drop or float(drop.group(1)) != DROP_V:
        raise SwitchingError(f"the bench's drain drop is not {DROP_V} V; see {log_path}")
    measured = read(run_dir, lo_hz, vdd)
    np.save(run_dir / "switching_series.npy", measured.series)
    np.save(run_dir / "drain_series.npy", measured.drain_series)
    return measured


def report(measured, amplitude_v=0.13):
    series = measured.series
    return {"gate_dc_v": measured.gate_dc_v,
            "current_ma": series[0, 0].real * 1e3,
            "fundamental_gm_ms": abs(series[1, 1]) * 1e3,
            "drain_conductance_ms": measured.drain_series[0, 0].real * 1e3,
            "switching_3lo3bb_dbc": product_dbc(series, amplitude_v),
            "fit_residual_ua": measured.residual_a * 1e6,
            "side_difference_ua": measured.side_difference_a * 1e6}


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        if len(arguments) > 1:
            raise SwitchingError("usage: python3 -m measure.switching [fLO in Hz]")
        lo_hz = float(arguments[0]) if arguments else 500e6
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
        measured = run(run_dir, header, netlist, pdk_root, lo_hz)
    except KeyError as error:
        print(f"switching: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (SwitchingError, OSError, ValueError) as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1

    for name, value in report(measured).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
