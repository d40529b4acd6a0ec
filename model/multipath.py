from dataclasses import dataclass, field

import numpy as np

from measure import spurs

PATHS = 6
PATH_STEP_RAD = np.pi / 3


@dataclass
class Device:
    gain: float = 1.0         # 1 + gain error, multiplies its drain current
    phase_rad: float = 0.0    # phase error of the baseband at its gate
    offset_v: float = 0.0     # DC offset added to its gate voltage


@dataclass
class Load:
    choke_h: float = 1e-6
    choke_ohm: float = 0.5
    q: float = 20.0           # choke's parallel resistance is q * 2 pi fLO * choke_h
    pad_f: float = 150e-15
    load_ohm: float = 100.0   # between OUTP and OUTN
    output_ohm: float = np.inf

    def impedance(self, f_hz, f_lo_hz):
        """Differential half-circuit impedance: v_diff = -(i_P - i_N) * impedance."""
        for name in ("choke_h", "choke_ohm", "q", "pad_f", "load_ohm", "output_ohm"):
            value = getattr(self, name)
            if np.isnan(value) or value < 0 or (value == 0 and name != "pad_f"):
                raise ValueError(f"load {name} = {value} must be positive")
            if np.isinf(value) and name != "output_ohm":
                raise ValueError(f"load {name} is infinite")
        if not (np.isfinite(f_lo_hz) and f_lo_hz > 0):
            raise ValueError(f"fLO {f_lo_hz!r} must be positive")
        f_hz = np.asarray(f_hz, dtype=float)
        if not np.isfinite(f_hz).all() or (f_hz < 0).any():
            raise ValueError("frequencies must be finite and not negative")

        omega = 2 * np.pi * f_hz
        parallel_ohm = self.q * 2 * np.pi * f_lo_hz * self.choke_h
        admittance = (1 / (self.choke_ohm + 1j * omega * self.choke_h) + 1 / parallel_ohm
                      + 1j * omega * self.pad_f + 2 / self.load_ohm + 1 / self.output_ohm)
        return 1 / admittance


def _zeros():
    return np.zeros(PATHS)


def _unit_gains():
    return np.ones(PATHS, dtype=complex)


def _devices():
    return [Device() for _ in range(PATHS)]


@dataclass
class Params:
    series: np.ndarray        # c[p] in A/V^p, switch on, against gate voltage minus gate DC
    amplitude_v: float        # baseband amplitude a at the gate nodes
    duty: float = 1 / 3
    on_edge_s: float = 0.0    # ramp widths, centred on the switching instants
    off_edge_s: float = 0.0
    on_skew_s: np.ndarray = field(default_factory=_zeros)
    off_skew_s: np.ndarray = field(default_factory=_zeros)
    node_gain: np.ndarray = field(default_factory=_unit_gains)
    devices_p: list = field(default_factory=_devices)
    devices_n: list = field(default_factory=_devices)
    load: Load = field(default_factory=Load)
    switching_series: np.ndarray = None
    harmonics: int = 17


# INPUT CHECKS

def _finite_array(name, value, shape=None, complex_ok=False):
    try:
        array = np.asarray(value, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must hold numbers") from None
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name} must have shape {shape}, not {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _check_number(name, value, low=-np.inf, high=np.inf, closed=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    if value < low or value > high or (not closed and value in (low, high)):
        raise ValueError(f"{name} = {value} is out of range")
    return float(value)


def _check_count(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < low:
        raise ValueError(f"{name} must be an integer of at least {low}, not {value!r}")
    return int(value)


def check_params(params):
    """The series as a float vector, after raising ValueError on any malformed field."""
    series = _finite_array("series", params.series)
    if series.ndim != 1 or len(series) == 0:
        raise ValueError(f"series must be a non-empty vector, not shape {series.shape}")
    _check_number("amplitude_v", params.amplitude_v, low=0.0)
    _check_number("duty", params.duty, low=0.0, high=1.0, closed=False)
    _check_number("on_edge_s", params.on_edge_s, low=0.0)
    _check_number("off_edge_s", params.off_edge_s, low=0.0)
    _finite_array("on_skew_s", params.on_skew_s, (PATHS,))
    _finite_array("off_skew_s", params.off_skew_s, (PATHS,))
    _finite_array("node_gain", params.node_gain, (PATHS,), complex_ok=True)
    for side in ("devices_p", "devices_n"):
        devices = getattr(params, side)
        if len(devices) != PATHS:
            raise ValueError(f"{side} must list {PATHS} devices, not {len(devices)}")
        for path, device in enumerate(devices):
            for name in ("gain", "phase_rad", "offset_v"):
                _check_number(f"{side}[{path}].{name}", getattr(device, name))
    if not isinstance(params.load, Load):
        raise ValueError("load must be a Load")
    harmonics = _check_count("harmonics", params.harmonics, 1)
    if params.switching_series is not None:
        given = _finite_array("switching_series", params.switching_series, complex_ok=True)
        if given.ndim != 2 or given.shape[0] != harmonics + 1:
            raise ValueError(f"switching_series must have {harmonics + 1} rows (n = 0 to H), not shape {given.shape}")
    return series


def check_tones(tones):
    if len(tones) == 0:
        raise ValueError("no baseband tone given")
    checked = []
    for index, tone in enumerate(tones):
        if len(tone) != 3:
            raise ValueError(f"tone {index} must be (bin, scale, phase_rad)")
        number = _check_count(f"tone {index} bin", tone[0], 1)
        scale = _check_number(f"tone {index} scale", tone[1])
        phase = _check_number(f"tone {index} phase", tone[2])
        checked.append((number, scale, phase))
    return checked


# SWITCHING FUNCTION

def pulse_coefficients(lo_hz, duty=1 / 3, on_edge_s=0.0, off_edge_s=0.0, harmonics=17):
    """Fourier coefficients S[n], n = 0..H, of the on-pulse about its turn-on instant (S[-n] = conj S[n])."""
    lo_hz = _check_number("lo_hz", lo_hz, low=0.0, closed=False)
    duty = _check_number("duty", duty, low=0.0, high=1.0, closed=False)
    on_edge_s = _check_number("on_edge_s", on_edge_s, low=0.0)
    off_edge_s = _check_number("off_edge_s", off_edge_s, low=0.0)
    harmonics = _check_count("harmonics", harmonics, 1)
    lo_period = 1 / lo_hz
    if (on_edge_s + off_edge_s) / 2 > min(duty, 1 - duty) * lo_period:
        raise ValueError("edge ramps overlap: the pulse never settles on or off")

    # ramp slopes as boxes, integrated
    order = np.arange(1, harmonics + 1)
    rise = np.sinc(order * on_edge_s / lo_period)
    fall = np.exp(-2j * np.pi * order * duty) * np.sinc(order * off_edge_s / lo_period)
    coefficients = np.empty(harmonics + 1, dtype=complex)
    coefficients[0] = duty
    coefficients[1:] = (rise - fall) / (2j * np.pi * order)
    return coefficients


def static_switching_series(params, lo_hz):
    """The (H+1, P+1) product of the pulse's coefficients and the series, as switching_series takes it."""
    series = check_params(params)
    pulse = pulse_coefficients(lo_hz, params.duty, params.on_edge_s, params.off_edge_s, params.harmonics)
    return np.outer(pulse, series)


def path_switching_series(params, lo_hz):
    """Per path k, coefficient [k, n, p] of v^p exp(j n wLO t), t from path 0's nominal turn-on."""
    series = check_params(params)
    lo_period = 1 / _check_number("lo_hz", lo_hz, low=0.0, closed=False)
    harmonics = params.harmonics
    nominal = pulse_coefficients(lo_hz, params.duty, params.on_edge_s, params.off_edge_s, harmonics)
    if params.switching_series is None:
        base = np.outer(nominal, series)
    else:
        base = np.asarray(params.switching_series, dtype=complex)
    order_count = max(base.shape[1], len(series))
    base = np.pad(base, ((0, 0), (0, order_count - base.shape[1])))
    series = np.pad(series, (0, order_count - len(series)))

    order = np.arange(harmonics + 1)
    on_skew = np.asarray(params.on_skew_s, dtype=float)
    off_skew = np.asarray(params.off_skew_s, dtype=float)
    result = np.empty((PATHS, harmonics + 1, order_count), dtype=complex)
    for path in range(PATHS):
        # Skews move the turn-on and change the width. The width change is carried by the
        # static series, also when a measured switching series is given.
        duty = params.duty + (off_skew[path] - on_skew[path]) / lo_period
        pulse = pulse_coefficients(lo_hz, duty, params.on_edge_s, params.off_edge_s, harmonics)
        turn_on = path * lo_period / PATHS + on_skew[path]
        delay = np.exp(-2j * np.pi * order * turn_on / lo_period)
        result[path] = delay[:, None] * (base + np.outer(pulse - nominal, series))
    return result


# SPECTRUM

def _device_list(params):
    """(sign at the output, path, gate node, device) of every path device."""
    for path in range(PATHS):
        yield 1.0, path, path, params.devices_p[path]
    for path in range(PATHS):
        yield -1.0, path, (path + 3) % PATHS, params.devices_n[path]


def drain_bins(params, tones, lo_bin, f0, top_bin):
    """Single-sided complex amplitudes of i_P - i_N, bins 0..top_bin, peak amperes."""
    check_params(params)
    tones = check_tones(tones)
    lo_bin = _check_count("lo_bin", lo_bin, 1)
    f0 = _check_number("f0", f0, low=0.0, closed=False)
    top_bin = _check_count("top_bin", top_bin, 0)
    lo_hz = lo_bin * f0
    coefficients = path_switching_series(params, lo_hz)
    harmonics, orders = coefficients.shape[1] - 1, coefficients.shape[2]

    # baseband sampled finely enough that every power of it is exact
    span = (orders - 1) * max(number for number, _, _ in tones)
    points = max(8, 1 << int(np.ceil(np.log2(2 * span + 2))))
    angle = 2 * np.pi * np.arange(points) / points
    envelope = sum(scale * np.exp(1j * (number * angle + phase)) for number, scale, phase in tones)
    envelope = params.amplitude_v * envelope

    # products of every device summed per LO harmonic
    mixed = np.zeros((harmonics + 1, points), dtype=complex)
    node_gain = np.asarray(params.node_gain, dtype=complex)
    for sign, path, node, device in _device_list(params):
        rotation = node_gain[node] * np.exp(1j * (device.phase_rad + node * PATH_STEP_RAD))
        gate = device.offset_v + np.real(rotation * envelope)
        powers = np.fft.fft(gate[None, :] ** np.arange(orders)[:, None], axis=1) / points
        mixed += sign * device.gain * (coefficients[path] @ powers)

    # LO harmonic n moves baseband bin m to n lo_bin + m
    baseband = np.arange(-span, span + 1)
    current = np.zeros(top_bin + 1, dtype=complex)
    for n in range(-harmonics, harmonics + 1):
        if n >= 0:
            values = mixed[n, baseband % points]
        else:
            values = np.conj(mixed[-n, -baseband % points])  # mirror of +n
        target = n * lo_bin + baseband
        inside = (target >= 0) & (target <= top_bin)
        current[target[inside]] += values[inside]

    current[0] = current[0].real
    current[1:] *= 2
    return current


def output_bins(params, tones, lo_bin, f0, top_bin):
    """Single-sided complex amplitudes of V(OUTP) - V(OUTN), bins 0..top_bin, scaled as measure.spurs.phasors."""
    current = drain_bins(params, tones, lo_bin, f0, top_bin)
    impedance = params.load.impedance(f0 * np.arange(top_bin + 1), lo_bin * f0)
    return -impedance * current


# FIGURES

def product_bin(k_lo, m_bb, lo_bin, bb_bin=1):
    """Bin of the product k fLO + m fBB, folded to positive frequency."""
    return abs(k_lo * lo_bin + m_bb * bb_bin)


def level_dbc(bins, number, reference):
    """Power in bin number against bin reference, in dB, DC counted as measure.spurs counts it."""
    power = spurs.bin_power(np.asarray(bins))
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power[number] / power[reference]))


def product_dbc(bins, k_lo, m_bb, lo_bin, bb_bin=1):
    """Level of k fLO + m fBB against the wanted tone at fLO + fBB."""
    return level_dbc(bins, product_bin(k_lo, m_bb, lo_bin, bb_bin), lo_bin + bb_bin)


def tone_figures(params, lo_hz, lo_bin=spurs.LO_BIN, bb_bin=1):
    """Spur finder's figures for one tone at fBB = fLO * bb_bin / lo_bin."""
    ratio = spurs.checked_ratio(lo_bin, bb_bin)
    f0 = _check_number("lo_hz", lo_hz, low=0.0, closed=False) / ratio.lo_bin
    bins = output_bins(params, [(ratio.bb_bin, 1.0, 0.0)], ratio.lo_bin, f0, ratio.band_top_bin)
    return spurs.judge(bins, f0, *ratio)
