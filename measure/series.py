import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
SLICES_PER_DEVICE = 3
ORDER = 7
SPAN_V = 0.2  # fitted range about the gate DC: the 0.13 V swing and a margin
MIN_POINTS = 2 * ORDER + 2

DECK = """\
pohx6 slice transfer for the model
.include {header}
.include {netlist}
.option method=gear
.include {root}/benches/series.inc
.end
"""


class SeriesError(ValueError):
    pass


class Series(NamedTuple):
    gate_dc_v: float
    coefficients: np.ndarray  # A/V^p of one path device, p = 0..ORDER, about the gate DC
    output_ohm: float  # the two conducting path devices of one side in parallel
    residual_a: float  # worst misfit over the span, one path device


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise SeriesError(f"the log has no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise SeriesError(f"{name} is not a number: {found[-1]!r}") from None
    if not np.isfinite(value):
        raise SeriesError(f"{name} is not finite")
    return value


def read_transfer(path):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array([[float(field) for field in row[:4]] for row in rows])
    except OSError as error:
        raise SeriesError(f"cannot read {path}: {error.strerror}") from None
    except ValueError:
        raise SeriesError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] < 4:
        raise SeriesError(f"{path} does not hold gate voltage and drain current columns")
    # wrdata writes each vector as a pair of columns: sweep value, vector value
    return data[:, 1], data[:, 3]


def fit(gate_v, current_a, gate_dc_v, order=ORDER, span_v=SPAN_V):
    """Power series of one path device's drain current about the gate DC."""
    gate_v = np.asarray(gate_v, dtype=float)
    current_a = np.asarray(current_a, dtype=float) * SLICES_PER_DEVICE
    if gate_v.shape != current_a.shape or not np.isfinite(gate_v).all() or not np.isfinite(current_a).all():
        raise SeriesError("gate voltage and current must be finite vectors of one length")
    inside = np.abs(gate_v - gate_dc_v) <= span_v + 1e-9
    if inside.sum() < max(MIN_POINTS, order + 2):
        raise SeriesError(f"{inside.sum()} points within {span_v} V of the gate DC {gate_dc_v:.3f} V")
    offset = gate_v[inside] - gate_dc_v
    coefficients = np.polynomial.polynomial.polyfit(offset, current_a[inside], order)
    residual = current_a[inside] - np.polynomial.polynomial.polyval(offset, coefficients)
    return coefficients, float(np.abs(residual).max())


def read(run_dir, log_name="series.log"):
    run_dir = Path(run_dir)
    log_path = run_dir / log_name
    try:
        log = log_path.read_text(errors="replace")
    except OSError as error:
        raise SeriesError(f"cannot read {log_path}: {error.strerror}") from None
    gate_dc = figure(log, "gate_dc_v")
    ro_slice = figure(log, "ro_slice_ohm")
    if ro_slice <= 0:
        raise SeriesError(f"output resistance {ro_slice} ohm is not positive")
    coefficients, residual = fit(*read_transfer(run_dir / "series.txt"), gate_dc)
    return Series(gate_dc_v=gate_dc, coefficients=coefficients,
                  output_ohm=ro_slice / (2 * SLICES_PER_DEVICE), residual_a=residual)


def run(run_dir, header, netlist, pdk_root):
    """Simulate the slice transfer through signoff's header and netlist, and fit it."""
    ngspice.run(run_dir, "series", DECK.format(header=header, netlist=netlist, root=ROOT), pdk_root,
                outputs=("series.txt",))
    return read(run_dir)


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        if len(arguments) > 1:
            raise SeriesError("usage: python3 -m measure.series [run folder]")
        run_dir = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise SeriesError("SIGNOFF_DIR is not set and no folder was given")
        log_name = "series.log" if (Path(run_dir) / "series.log").exists() else "run.log"
        series = read(run_dir, log_name)
    except SeriesError as error:
        print(f"series: {error}", file=sys.stderr)
        return 1
    print(f"gm_ms = {series.coefficients[1] * 1e3:.4f}")
    print(f"current_ma = {series.coefficients[0] * 1e3:.4f}")
    print(f"output_ohm = {series.output_ohm:.2f}")
    print(f"fit_residual_ua = {series.residual_a * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
