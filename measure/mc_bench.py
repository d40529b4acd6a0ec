import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, series, spurs, window_fit
from model import multipath

ROOT = Path(__file__).resolve().parent.parent

DECK = """\
pohx6 mismatch sample, fLO 500 MHz
.include {header}
.include {netlist}
.option method=gear klu
.param flo=500e6 tgrid=1p periods=1
.control
save lchp#branch lchn#branch {lo_nodes} {gate_nodes}
.endc
.include {root}/benches/spectrum.inc
.include {root}/benches/dut_held.inc
.control
setplot tran1
set wr_singlescale
set wr_vecnames
wrdata paths.txt v(vdd) v(outp) v(outn) lchp#branch lchn#branch {lo_nodes} {gate_nodes}
.endc
.end
"""
LO_NODES = " ".join(f"xdut.l{k}" for k in range(6))
GATE_NODES = " ".join(f"xdut.g{k}" for k in range(6))


class SampleError(Exception):
    pass


def run_sample(run_dir, header, netlist, pdk_root):
    """Spur figures and power of one transient; it leaves paths.txt for the window fit."""
    run_dir = Path(run_dir)
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, lo_nodes=LO_NODES, gate_nodes=GATE_NODES)
    log = ngspice.run(run_dir, "mc", deck, pdk_root, outputs=("vdiff.txt", "paths.txt"))
    log_path = run_dir / "mc.log"
    record = run_dir / "vdiff.txt"
    paths = run_dir / "paths.txt"
    power = re.search(r"^power_mw = (\S+)$", log, re.M)
    if not power or not record.exists() or not paths.exists():
        raise SampleError(f"the transient left no power figure or record; see {log_path}")

    measured = spurs.measure(*spurs.read_record(record))
    return measured, float(power.group(1))


def model_bins(fit, slice_series):
    """The model's output, fed the fitted devices and the measured LO timing."""
    timing = fit.timing
    params = multipath.Params(
        series=np.asarray(slice_series.coefficients, dtype=float), amplitude_v=fit.amplitude_v,
        duty=timing.duty,
        # a linear ramp's 10-90 % time is 0.8 of its width
        on_edge_s=timing.on_edge_s / 0.8, off_edge_s=timing.off_edge_s / 0.8,
        on_skew_s=timing.on_skew_s, off_skew_s=timing.off_skew_s,
        devices_p=fit.devices_p, devices_n=fit.devices_n,
        load=multipath.Load(output_ohm=slice_series.output_ohm))
    f0 = 1 / (spurs.LO_PER_BASEBAND * timing.lo_period_s)
    return multipath.output_bins(params, [(1, 1.0, 0.0)], spurs.LO_BIN, f0, spurs.WANTED_BIN)


def figures(measured, power, fit, slice_series):
    bins = model_bins(fit, slice_series)
    model_image = multipath.product_dbc(bins, 1, -1, spurs.LO_BIN)
    model_loft = multipath.level_dbc(bins, spurs.LO_BIN, spurs.WANTED_BIN)
    devices = fit.devices_p + fit.devices_n
    gains = np.array([device.gain for device in devices])
    phases = np.array([device.phase_rad for device in devices])
    offsets = np.array([device.offset_v for device in devices])
    skews = np.concatenate([fit.timing.on_skew_s, fit.timing.off_skew_s])

    values = {
        "wanted_dbm": measured.wanted_dbm,
        "spur_dbc": measured.spur_dbc,
        "spur_mhz": measured.spur_mhz,
        "image_dbc": measured.image_dbc,
        "loft_dbc": measured.loft_dbc,
        "power_mw": power,
        "model_image_dbc": model_image,
        # the row holds the model within 2 dB either way
        "model_err_db": abs(model_image - measured.image_dbc),
        "model_err_signed_db": model_image - measured.image_dbc,
        "model_loft_dbc": model_loft,
        "fit_gain_sigma_pct": 100 * np.std(gains),
        "fit_phase_sigma_deg": np.degrees(np.std(phases)),
        "fit_offset_sigma_mv": 1e3 * np.std(offsets),
        "skew_sigma_ps": 1e12 * np.std(skews),
        "duty_pct": 100 * fit.timing.duty,
        "gate_swing_mv": 1e3 * fit.amplitude_v,
    }
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise SampleError(f"{', '.join(bad)} could not be made (not finite)")
    return values


def evaluate(paths, measured, power, slice_series):
    fit = window_fit.fit_record(window_fit.read_record(paths), slice_series.coefficients)
    return figures(measured, power, fit, slice_series)


def main():
    try:
        run_dir, header, netlist, pdk_root = (os.environ[name] for name in
                                              ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"))
    except KeyError as error:
        print(f"mc_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        measured, power = run_sample(run_dir, header, netlist, pdk_root)
        slice_series = series.run(run_dir, header, netlist, pdk_root)
        values = evaluate(Path(run_dir) / "paths.txt", measured, power, slice_series)
    except (SampleError, spurs.RecordError, series.SeriesError, window_fit.FitError, OSError,
            ValueError) as error:
        print(f"mc_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
