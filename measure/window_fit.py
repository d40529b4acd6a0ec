from typing import NamedTuple

import numpy as np

from measure import ngspice
from model.multipath import Device, Load

PATHS = 6
NODE_STEP_RAD = np.pi / 3
LO_PER_BASEBAND = 32
BENCH_LOAD = Load()
WINDOW_SHARE = 0.5  # middle half of each 1/6-period window
BASEBAND_HARMONICS = 4
OFFSET_LIMIT_V = 0.1

LO_COLUMNS = [f"xdut.l{k}" for k in range(PATHS)]
GATE_COLUMNS = [f"xdut.g{k}" for k in range(PATHS)]
COLUMNS = ["time", "v(vdd)", "v(outp)", "v(outn)", "lchp#branch", "lchn#branch"] + LO_COLUMNS + GATE_COLUMNS


class FitError(ValueError):
    pass


class Record(NamedTuple):
    time: np.ndarray
    vdd: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    choke_p: np.ndarray  # from VDD into OUTP
    choke_n: np.ndarray
    lo: np.ndarray  # (6, N), the core's LO inputs L0..L5
    gate: np.ndarray  # (6, N), gate nodes G0..G5


class Timing(NamedTuple):
    lo_period_s: float
    on_skew_s: np.ndarray  # (6,) mean removed
    off_skew_s: np.ndarray
    duty: float
    on_edge_s: float  # 10-90 % at the LO input, mean over the six paths
    off_edge_s: float
    window_start_s: np.ndarray  # middle part of every window between measured edges
    window_stop_s: np.ndarray
    window_label: np.ndarray  # path that turned on at the window's start
    conducting: np.ndarray  # (6, 6): row w marks the paths on in window w


class SideFit(NamedTuple):
    pair_sums: np.ndarray  # (6,) complex baseband phasor of window w, amperes
    pair_dc: np.ndarray  # (6,)
    path_phasor: np.ndarray  # (6,) minimum-norm split over the paths
    path_dc: np.ndarray


class Fit(NamedTuple):
    timing: Timing
    side_p: SideFit
    side_n: SideFit
    amplitude_v: float
    gm_s: float  # mean path device, in the pin current
    devices_p: list
    devices_n: list


# RECORD

def read_record(path):
    """The mc bench's wrdata table (vector names on the first line) as a Record."""
    column = ngspice.read_table(path, COLUMNS, FitError)
    return checked_record(Record(
        time=column["time"], vdd=column["v(vdd)"], outp=column["v(outp)"], outn=column["v(outn)"],
        choke_p=column["lchp#branch"], choke_n=column["lchn#branch"],
        lo=np.array([column[name] for name in LO_COLUMNS]),
        gate=np.array([column[name] for name in GATE_COLUMNS])))


def checked_record(record):
    time = np.asarray(record.time, dtype=float)
    for name, value in record._asdict().items():
        value = np.asarray(value, dtype=float)
        if value.shape[-1] != len(time) or (value.ndim == 2 and value.shape[0] != PATHS):
            raise FitError(f"record column {name} does not match the time column")
        if not np.isfinite(value).all():
            raise FitError(f"record column {name} holds NaN or infinite samples")
    if (np.diff(time) <= 0).any():
        raise FitError(f"record time does not increase after sample {np.argmax(np.diff(time) <= 0) + 1}")
    return record


def interval_mean(time, value, start, stop):
    """Mean of the piecewise-linear value over each [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])

    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        step = at - time[index]
        slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
        return cumulative[index] + value[index] * step + slope * step ** 2 / 2

    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    if (start < time[0]).any() or (stop > time[-1]).any() or (stop <= start).any():
        raise FitError("an averaging interval lies outside the record or is empty")
    return (integral(stop) - integral(start)) / (stop - start)


def pin_current_means(record, lo_period_s, start, stop):
    """Mean current drawn by the IP's OUTP and OUTN pins over each interval, rebuilt from the bench's elements."""
    parallel_ohm = BENCH_LOAD.q * 2 * np.pi / lo_period_s * BENCH_LOAD.choke_h
    load = interval_mean(record.time, (record.outp - record.outn) / BENCH_LOAD.load_ohm, start, stop)
    means = []
    for choke, drain in ((record.choke_p, record.outp), (record.choke_n, record.outn)):
        supplied = interval_mean(record.time, choke + (record.vdd - drain) / parallel_ohm, start, stop)
        pad = BENCH_LOAD.pad_f * (np.interp(stop, record.time, drain) - np.interp(start, record.time, drain)) / (stop - start)
        means.append(supplied - pad)
    return means[0] - load, means[1] + load


# LO EDGES

def crossings(time, value, level, falling):
    """Times at which value passes level in one direction, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ramp_times(time, value, vdd, centres, falling):
    """10-90 % time of each edge around a mid-level crossing, leaving out edges cut by the record's ends."""
    first = crossings(time, value, (0.9 if falling else 0.1) * vdd, falling)
    last = crossings(time, value, (0.1 if falling else 0.9) * vdd, falling)
    before = np.searchsorted(first, centres) - 1
    after = np.searchsorted(last, centres)
    whole = (before >= 0) & (after < len(last))
    if whole.sum() < len(centres) - 2:
        raise FitError("LO edges without a 10 % or 90 % point")
    return last[after[whole]] - first[before[whole]]


def lo_timing(record):
    """Skews, duty, edge times and the averaging windows from the core's LO inputs."""
    time = record.time
    vdd = float(np.mean(record.vdd))
    on = [crossings(time, record.lo[k], vdd / 2, True) for k in range(PATHS)]
    off = [crossings(time, record.lo[k], vdd / 2, False) for k in range(PATHS)]
    for k in range(PATHS):
        if len(on[k]) < LO_PER_BASEBAND - 1 or len(off[k]) < LO_PER_BASEBAND - 1:
            raise FitError(f"L{k} has {len(on[k])} falling and {len(off[k])} rising edges in the record, "
                           f"fewer than {LO_PER_BASEBAND - 1}")
    lo_period = float(np.mean([(edges[-1] - edges[0]) / (len(edges) - 1) for edges in on]))
    record_periods = (time[-1] - time[0]) / lo_period
    if abs(record_periods - LO_PER_BASEBAND) > 0.5:
        raise FitError(f"the record holds {record_periods:.2f} LO periods, not {LO_PER_BASEBAND}")

    # every turn-on follows the previous path's by about T/6
    edges = np.concatenate(on)
    paths = np.concatenate([np.full(len(on[k]), k) for k in range(PATHS)])
    order = np.argsort(edges)
    edges, paths = edges[order], paths[order]
    step = np.diff(edges) / (lo_period / PATHS)
    wrong = np.flatnonzero((np.diff(paths) % PATHS != 1) | (step < 0.5) | (step > 1.5))
    if len(wrong):
        raise FitError(f"LO turn-on order broken at {edges[wrong[0]] * 1e9:.3f} ns "
                       f"(L{paths[wrong[0]]} then L{paths[wrong[0] + 1]})")

    # on and off instants against the six-phase grid
    on_offset = np.empty(PATHS)
    on_time = np.empty(PATHS)
    for k in range(PATHS):
        shifted = on[k] - k * lo_period / PATHS
        cycles = np.round((shifted - shifted[0]) / lo_period)
        on_offset[k] = np.mean(shifted - cycles * lo_period)
        following = np.searchsorted(off[k], on[k])
        paired = following < len(off[k])
        width = off[k][following[paired]] - on[k][paired]
        if (width > 0.6 * lo_period).any() or (width < 0.1 * lo_period).any() or paired.sum() < LO_PER_BASEBAND - 1:
            raise FitError(f"L{k} has a missing or extra edge: on-times {width.min() * 1e12:.0f} "
                           f"to {width.max() * 1e12:.0f} ps")
        on_time[k] = np.mean(width)
    reference = on_offset[0]
    on_offset = (on_offset - reference + lo_period / 2) % lo_period - lo_period / 2 + reference
    on_skew = on_offset - on_offset.mean()
    off_skew = on_offset + on_time - np.mean(on_offset + on_time)

    on_ramp = np.concatenate([ramp_times(time, record.lo[k], vdd, on[k], True) for k in range(PATHS)])
    off_ramp = np.concatenate([ramp_times(time, record.lo[k], vdd, off[k], False) for k in range(PATHS)])

    # windows between consecutive turn-ons, trimmed to the edges of the paths turning off
    all_off = np.sort(np.concatenate(off))
    first, last = edges[:-1], edges[1:]
    start = np.maximum(first, nearest(all_off, first))
    stop = np.minimum(last, nearest(all_off, last))
    margin = (stop - start) * (1 - WINDOW_SHARE) / 2
    window_start, window_stop = start + margin, stop - margin
    label = paths[:-1]

    centre = (window_start + window_stop) / 2
    state = np.array([np.interp(centre, time, record.lo[k]) < vdd / 2 for k in range(PATHS)]).T
    conducting = np.zeros((PATHS, PATHS), dtype=bool)
    for w in range(PATHS):
        states = state[label == w]
        if len(states) == 0:
            raise FitError(f"no window starts with path {w} turning on")
        if (states != states[0]).any() or states[0].sum() != 2:
            raise FitError(f"window {w} does not hold the same two conducting paths in every LO cycle")
        conducting[w] = states[0]

    return Timing(lo_period_s=lo_period, on_skew_s=on_skew, off_skew_s=off_skew,
                  duty=float(on_time.mean() / lo_period),
                  on_edge_s=float(on_ramp.mean()), off_edge_s=float(off_ramp.mean()),
                  window_start_s=window_start, window_stop_s=window_stop, window_label=label,
                  conducting=conducting)


def nearest(sorted_times, at):
    index = np.clip(np.searchsorted(sorted_times, at), 1, len(sorted_times) - 1)
    before, after = sorted_times[index - 1], sorted_times[index]
    return np.where(at - before < after - at, before, after)


# WINDOW FIT

def fit_side(means, timing, harmonics=BASEBAND_HARMONICS):
    """Pair sums of every window against the baseband phase, and their minimum-norm split over the paths."""
    omega = 2 * np.pi / (LO_PER_BASEBAND * timing.lo_period_s)
    phase = omega * (timing.window_start_s + timing.window_stop_s) / 2
    width = timing.window_stop_s - timing.window_start_s
    columns = [np.ones_like(phase)]
    for h in range(1, harmonics + 1):
        # a window's mean of a baseband harmonic is its centre value times this sinc
        average = np.sinc(h * omega * width / (2 * np.pi))
        columns += [average * np.cos(h * phase), average * np.sin(h * phase)]
    design = np.array(columns).T

    sums = np.empty(PATHS, dtype=complex)
    dc = np.empty(PATHS)
    for w in range(PATHS):
        rows = timing.window_label == w
        if rows.sum() < 2 * design.shape[1]:
            raise FitError(f"window {w} holds {rows.sum()} LO cycles, too few to fit")
        solution = np.linalg.lstsq(design[rows], means[rows], rcond=None)[0]
        dc[w] = solution[0]
        sums[w] = solution[1] - 1j * solution[2]

    split = np.linalg.pinv(timing.conducting.astype(float), rcond=1e-6)
    return SideFit(pair_sums=sums, pair_dc=dc, path_phasor=split @ sums, path_dc=split @ dc)


def series_terms(coefficients, amplitude_v, offset_v):
    """DC and fundamental (per volt of swing) of the series driven by a cosine about an offset."""
    angle = 2 * np.pi * np.arange(64) / 64
    current = np.polynomial.polynomial.polyval(offset_v + amplitude_v * np.cos(angle), coefficients)
    return current.mean(), 2 * np.mean(current * np.cos(angle)) / amplitude_v


def side_devices(fit, nodes, coefficients, amplitude_v):
    """Device gain, phase and offset of each path against the mean of the six."""
    rotated = fit.path_phasor * np.exp(-1j * NODE_STEP_RAD * np.asarray(nodes))
    relative = rotated / rotated.mean()
    dc_ratio = fit.path_dc / fit.path_dc.mean()
    dc0, fundamental0 = series_terms(coefficients, amplitude_v, 0.0)

    devices = []
    for k in range(PATHS):
        # The offset comes from the DC against the fundamental, and the gain then leaves out the
        # slope change that the series itself gives at that offset, so the model counts it once.
        target = dc_ratio[k] / abs(relative[k]) * dc0 / fundamental0

        def mismatch(offset):
            dc, fundamental = series_terms(coefficients, amplitude_v, offset)
            return dc / fundamental - target

        offset = bisect(mismatch, -OFFSET_LIMIT_V, OFFSET_LIMIT_V)
        if offset is None:
            raise FitError(f"path {k}: no gate offset within {OFFSET_LIMIT_V} V gives its DC current")
        gain = abs(relative[k]) * fundamental0 / series_terms(coefficients, amplitude_v, offset)[1]
        devices.append(Device(gain=float(gain), phase_rad=float(np.angle(relative[k])), offset_v=float(offset)))
    return devices


def bisect(function, low, high, tolerance=1e-9):
    """Root of function between low and high, or None without a sign change."""
    value_low, value_high = function(low), function(high)
    if not np.isfinite(value_low) or not np.isfinite(value_high) or value_low * value_high > 0:
        return None
    while high - low > tolerance:
        middle = (low + high) / 2
        value = function(middle)
        if (value < 0) == (value_low < 0):
            low, value_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def gate_amplitude(record, lo_period_s):
    """Mean baseband amplitude of the six gate nodes over one baseband period."""
    period = LO_PER_BASEBAND * lo_period_s
    inside = record.time <= record.time[0] + period
    time = record.time[inside]
    rotation = np.exp(-2j * np.pi * time / period)
    span = time[-1] - time[0]
    return float(np.mean([abs(np.trapezoid(gate * rotation, time)) * 2 / span for gate in record.gate[:, inside]]))


def fit_record(record, coefficients=None):
    """Per-device errors and LO timing from one mc record; a linear series from the fit when none is given."""
    record = checked_record(record)
    timing = lo_timing(record)
    means_p, means_n = pin_current_means(record, timing.lo_period_s, timing.window_start_s, timing.window_stop_s)
    side_p = fit_side(means_p, timing)
    side_n = fit_side(means_n, timing)
    amplitude = gate_amplitude(record, timing.lo_period_s)
    if not amplitude > 0:
        raise FitError("the gate nodes carry no baseband")

    nodes_p = np.arange(PATHS)
    nodes_n = (nodes_p + 3) % PATHS
    gm = float(np.mean(np.abs(np.concatenate([side_p.path_phasor, side_n.path_phasor]))) / amplitude)
    if coefficients is None:
        coefficients = np.array([np.mean(np.concatenate([side_p.path_dc, side_n.path_dc])), gm])
    devices_p = side_devices(side_p, nodes_p, coefficients, amplitude)
    devices_n = side_devices(side_n, nodes_n, coefficients, amplitude)
    return Fit(timing=timing, side_p=side_p, side_n=side_n, amplitude_v=amplitude, gm_s=gm,
               devices_p=devices_p, devices_n=devices_n)
