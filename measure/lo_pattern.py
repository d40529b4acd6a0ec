"""Clock cycles from reset release to a correct six-phase LO pattern at the pre-driver outputs.

The deck writes lo_pattern.txt (ngspice wrdata, one time column, vector names on the first
line) into $SIGNOFF_DIR. Each pre-driver output OUTk is active low: phase k is on while OUTk
is low. A correct state has exactly two adjacent phases on, {j, j+1 mod 6}; a correct step
moves j to j+1 (P(k+1) lags Pk by one clock), so every phase is on for two clocks in six.
"""

import os
import sys
from pathlib import Path

import numpy as np

PHASES = 6
HOLD_CYCLES = 24
NOT_REACHED = 999
LOW, HIGH = 0.3, 0.7
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
REQUIRED = ["v(clkp)", "v(rst)", "v(vdd)"] + [f"v(out{k})" for k in range(PHASES)]
CORRECT_TAPS = (1, 2, 3)


# RING MODEL

def ring_next(state, taps=CORRECT_TAPS):
    """One clock of the ring: P(k+1) takes Pk, P0 takes NOR of the tapped phases."""
    d0 = int(not any(state[k] for k in taps))
    return (d0,) + tuple(state[:-1])


def rotation_index(active):
    """j when the set of active phases is {j, j+1 mod 6}, else None."""
    active = sorted(active)
    if len(active) != 2:
        return None
    a, b = active
    if b == a + 1:
        return a
    if (a, b) == (0, PHASES - 1):
        return PHASES - 1
    return None


def clocks_to_rotation(state, taps=CORRECT_TAPS, hold=HOLD_CYCLES, limit=64):
    """Clocks until the ring shows a correct rotation that then holds; None if never within limit."""
    states = [tuple(state)]
    for _ in range(limit + hold):
        states.append(ring_next(states[-1], taps))
    starts = [rotation_index([k for k in range(PHASES) if s[k]]) for s in states]
    return pattern_start(starts[: limit + hold + 1], hold)


# MEASUREMENT

def read_table(path):
    """The wrdata table as {vector name: column}; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, i] for i, name in enumerate(names)}
    missing = [name for name in ["time", *REQUIRED] if name not in table]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(table["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return table


def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def pattern_start(rotations, hold=HOLD_CYCLES):
    """First n where rotations[n..n+hold] are all correct and each step advances by one."""
    for n in range(len(rotations) - hold):
        window = rotations[n: n + hold + 1]
        if None in window:
            continue
        if all((b - a) % PHASES == 1 for a, b in zip(window, window[1:])):
            return n
    return None


def _circular_mean(phases, period):
    angle = 2 * np.pi * np.asarray(phases) / period
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period) % period


def _edge_times(t, v, vdd, falling):
    """10-90 % times of every full edge of one direction."""
    first, last = (EDGE_HIGH, EDGE_LOW) if falling else (EDGE_LOW, EDGE_HIGH)
    starts = crossings(t, v, first * vdd, not falling)
    ends = crossings(t, v, last * vdd, not falling)
    times = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            times.append(later[0] - start)
    return np.array(times)


def measure(table):
    """Figures of one run: cycles, and over the held pattern after its first LO period the edges, duty, skew and power."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if vdd < 0.5:
        raise ValueError(f"supply of {vdd:.3g} V: not a run")
    clock = crossings(t, table["v(clkp)"], vdd / 2, True)
    if len(clock) < 3:
        raise ValueError("fewer than three rising clock edges")
    period = float(np.median(np.diff(clock)))
    rst = table["v(rst)"]
    if rst[-1] > vdd / 2:
        raise ValueError("reset is still high at the end of the run")
    released = crossings(t, rst, vdd / 2, False)
    reference = released[-1] if len(released) else t[0]
    edges = clock[clock > reference]
    if len(edges) < 2:
        raise ValueError("no clock edge after reset release")
    outs = [table[f"v(out{k})"] for k in range(PHASES)]
    switching = [c for v in outs for rising in (True, False) for c in crossings(t, v, vdd / 2, rising) if c > edges[0]]
    figures = {}
    start = None
    if switching:
        offset = (_circular_mean([(c - edges[0]) % period for c in switching], period) + period / 2) % period
        samples = edges + offset
        samples = samples[samples <= t[-1]]
        rotations = []
        for when in samples:
            levels = [np.interp(when, t, v) / vdd for v in outs]
            if any(LOW <= level <= HIGH for level in levels):
                rotations.append(None)
            else:
                rotations.append(rotation_index([k for k, level in enumerate(levels) if level < LOW]))
        start = pattern_start(rotations)
    if start is None:
        figures["cycles"] = NOT_REACHED
        return figures
    began = samples[start] - period / 2
    figures["cycles"] = max(0, int(np.floor((began - edges[0]) / period + 1e-6)))
    window = (t >= began + PHASES * period) & (t <= began + HOLD_CYCLES * period)
    tw = t[window]
    falls_ps = np.concatenate([_edge_times(tw, v[window], vdd, True) for v in outs]) * 1e12
    rises_ps = np.concatenate([_edge_times(tw, v[window], vdd, False) for v in outs]) * 1e12
    figures["out_fall_ps"] = float(falls_ps.max())
    figures["out_rise_ps"] = float(rises_ps.max())
    duties, fall_phase, rise_phase = [], [], []
    for v in outs:
        down = crossings(tw, v[window], vdd / 2, False)
        up = crossings(tw, v[window], vdd / 2, True)
        widths = [up[up > d][0] - d for d in down if np.any(up > d)]
        duties.append(100 * np.mean(widths) / (PHASES * period))
        fall_phase.append(down)
        rise_phase.append(up)
    figures["duty_min_pct"] = float(min(duties))
    figures["duty_max_pct"] = float(max(duties))
    spreads = []
    for times in (fall_phase, rise_phase):
        centre = _circular_mean([(c - edges[0]) % period for c in np.concatenate(times)], period)
        offsets = [np.mean((c - edges[0] - centre + period / 2) % period - period / 2) for c in times]
        spreads.append(max(offsets) - min(offsets))
    figures["skew_ps"] = float(max(spreads) * 1e12)
    for name, supply in (("gen_power_mw", "i(vgen)"), ("drv_power_mw", "i(vdrv)")):
        if supply in table:
            figures[name] = float(-1e3 * vdd * np.trapezoid(table[supply][window], tw) / (tw[-1] - tw[0]))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    figures = measure(read_table(Path(folder) / "lo_pattern.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
