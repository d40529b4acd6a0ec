import json
import os
import sys
from pathlib import Path

import numpy as np

from measure import combiner_model, lo_pattern, ngspice, spurs, switching
from measure import series as slice_series
from model import multipath

ROOT = Path(__file__).resolve().parent.parent
LOSTART_LO_HZ = 500e6
EDGE_SPAN = 0.8  # a 10-90 % time is 0.8 of a linear ramp
SPECTRA = (("m500", 500e6), ("m50", 50e6))
PRODUCTS = (("image", 1, -1), ("loft", 1, 0), ("lo3_bb3", 3, 3), ("lo3_bbm3", 3, -3),
            ("lo1_bbm5", 1, -5), ("lo1_bb7", 1, 7), ("lo5_bbm1", 5, -1))
EVEN_LO_REACH = 8  # 2fLO + m fBB for |m| up to this

LOSTART_DECK = """\
pohx6 LO duty and edges for the model
.include {header}
.include {netlist}
.option method=gear
.param rst_phase=0.5 fclk=3e9 tmax=5p
.include {root}/benches/lostart.inc
.end
"""


class ModelBenchError(ValueError):
    pass


def run_lostart(run_dir, header, netlist, pdk_root):
    """Common duty and edge times of the LO inputs, from the LO start-up bench at 3 GHz."""
    deck = LOSTART_DECK.format(header=header, netlist=netlist, root=ROOT)
    ngspice.run(run_dir, "lostart", deck, pdk_root, outputs=("lo_pattern.txt",))
    figures = lo_pattern.measure(lo_pattern.read_table(Path(run_dir) / "lo_pattern.txt"))
    if figures.get("cycles", lo_pattern.NOT_REACHED) >= lo_pattern.NOT_REACHED:
        raise ModelBenchError("the LO never held a correct pattern")
    return lo_timing(figures)


def lo_timing(figures):
    """Duty error in seconds and 0-100 % edge widths, from lostart's figures (LO input low = path on)."""
    missing = [name for name in ("duty_min_pct", "duty_max_pct", "out_fall_ps", "out_rise_ps") if name not in figures]
    if missing:
        raise ModelBenchError(f"lostart gave no {', '.join(missing)}")
    duty = (figures["duty_min_pct"] + figures["duty_max_pct"]) / 200
    return {"duty_error_s": (duty - 1 / 3) / LOSTART_LO_HZ,
            "on_edge_s": figures["out_fall_ps"] * 1e-12 / EDGE_SPAN,
            "off_edge_s": figures["out_rise_ps"] * 1e-12 / EDGE_SPAN}


def switching_key(lo_hz):
    return f"{lo_hz:.6g}"


def params_at(parameters, lo_hz, measured_switching=False):
    """Model parameters at one fLO: the duty error and edges stay fixed in seconds.

    With measured_switching, the switching bench's series at that fLO replaces pulse times series."""
    switching_series = None
    if measured_switching:
        stored = parameters.get("switching", {}).get(switching_key(lo_hz))
        if stored is None:
            raise ModelBenchError(f"no switching series at {lo_hz:g} Hz")
        switching_series = np.array(stored)[..., 0] + 1j * np.array(stored)[..., 1]
    return multipath.Params(
        switching_series=switching_series,
        series=np.asarray(parameters["series"]),
        amplitude_v=parameters["amplitude_v"],
        duty=1 / 3 + parameters["duty_error_s"] * lo_hz,
        on_edge_s=parameters["on_edge_s"],
        off_edge_s=parameters["off_edge_s"],
        load=multipath.Load(output_ohm=parameters["output_ohm"]))


def figures_at(params, lo_hz, lo_bin=spurs.LO_BIN, bb_bin=1):
    """The spur finder's figures and the named products of one single-tone spectrum."""
    ratio = spurs.checked_ratio(lo_bin, bb_bin)
    f0 = lo_hz / ratio.lo_bin
    top_bin = max(ratio.band_top_bin, max(multipath.product_bin(k, m, *ratio) for _, k, m in PRODUCTS))
    bins = multipath.output_bins(params, [(ratio.bb_bin, 1.0, 0.0)], ratio.lo_bin, f0, top_bin)
    found = spurs.judge(bins[:ratio.band_top_bin + 1], f0, *ratio)
    figures = {"wanted_dbm": found.wanted_dbm, "spur_dbc": found.spur_dbc, "spur_mhz": found.spur_mhz}
    for name, k_lo, m_bb in PRODUCTS:
        figures[f"{name}_dbc"] = multipath.product_dbc(bins, k_lo, m_bb, ratio.lo_bin, ratio.bb_bin)
    figures["lo2_worst_dbc"] = max(multipath.product_dbc(bins, 2, m, ratio.lo_bin, ratio.bb_bin)
                                   for m in range(-EVEN_LO_REACH, EVEN_LO_REACH + 1))
    return figures


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        if arguments[:1] != ["--switching"] and arguments:
            raise ModelBenchError("usage: python3 -m measure.model_bench [--switching FLO_HZ ...]")
        switching_lo = [float(value) for value in arguments[1:]]
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
        series = slice_series.run(run_dir, header, netlist, pdk_root)
        _, amplitude = combiner_model.node_gains(combiner_model.run_combiner(run_dir, header, netlist, pdk_root))
        parameters = {"gate_dc_v": series.gate_dc_v, "series": list(series.coefficients),
                      "output_ohm": series.output_ohm, "amplitude_v": amplitude}
        parameters.update(run_lostart(run_dir, header, netlist, pdk_root))
        parameters["switching"] = {}
        for lo_hz in switching_lo:
            folder = Path(run_dir) / f"switching_{lo_hz:.0f}"
            folder.mkdir(exist_ok=True)
            measured = switching.run(folder, header, netlist, pdk_root, lo_hz)
            parameters["switching"][switching_key(lo_hz)] = np.stack(
                [measured.series.real, measured.series.imag], axis=-1).tolist()
        printed = {}
        for prefix, lo_hz in SPECTRA:
            for name, value in figures_at(params_at(parameters, lo_hz), lo_hz).items():
                printed[f"{prefix}_{name}"] = value
        for lo_hz in switching_lo:
            for name, value in figures_at(params_at(parameters, lo_hz, True), lo_hz).items():
                printed[f"s{lo_hz / 1e6:.0f}_{name}"] = value
        (Path(run_dir) / "model_params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (ModelBenchError, combiner_model.CombinerError, slice_series.SeriesError, switching.SwitchingError,
            spurs.RecordError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"gm_ms = {series.coefficients[1] * 1e3:.4f}")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"duty_error_ps = {parameters['duty_error_s'] * 1e12:.3f}")
    for name, value in printed.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
