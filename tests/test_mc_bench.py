import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from test_window_fit import CURRENT, GM, LO_PERIOD, RAMP, SWING, synthetic_record

from measure import mc_bench, ngspice, series, spurs, window_fit
from model import multipath

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_command(environment):
    return subprocess.run([sys.executable, "-m", "measure.mc_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_spiceinit_loads_the_kit_models_on_one_thread():
    text = ngspice.spiceinit("/kit")
    assert "set num_threads=1" in text.splitlines()
    for name in ngspice.OSDI:
        assert f"osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" in text


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_fails_without_signoff_environment(tmp_path, missing):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "n.spice"))
    del environment[missing]
    run = run_command(environment)
    assert run.returncode != 0
    assert "mc_bench:" in run.stderr
    assert "spur_dbc" not in run.stdout


def test_fails_when_the_simulation_fails(tmp_path):
    # a netlist without the IP's cells: ngspice stops on the unknown subcircuits
    (tmp_path / "header.spice").write_text("* empty header\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    run = run_command(environment)
    assert run.returncode != 0
    assert "ngspice failed" in run.stderr or "no power figure" in run.stderr
    assert "spur_dbc" not in run.stdout


def test_deck_keeps_the_spectrum_bench_and_writes_what_the_fit_reads():
    deck = mc_bench.DECK.format(header="h", netlist="n", root="/r", lo_nodes=mc_bench.LO_NODES,
                                gate_nodes=mc_bench.GATE_NODES)
    lines = deck.splitlines()
    include = lines.index(".include /r/benches/spectrum.inc")
    saved = next(number for number, line in enumerate(lines) if line.startswith("save "))
    written = next(line for line in lines if line.startswith("wrdata paths.txt"))
    assert saved < include < lines.index("setplot tran1") < lines.index(written)
    assert written.split()[2:] == window_fit.COLUMNS[1:]
    for name in window_fit.COLUMNS[4:]:
        assert name in lines[saved].split()


def node_error_fit():
    node_gain = np.ones(6, dtype=complex)
    node_gain[4] = 1.02 * np.exp(-0.01j)
    fit = window_fit.fit_record(synthetic_record(node_gain=node_gain), np.array([CURRENT, GM]))
    return fit, node_gain


@pytest.mark.parametrize("offset_db", [-3.0, 3.0])
def test_model_error_is_the_distance_of_the_model_image_from_the_transistors(offset_db):
    fit, node_gain = node_error_fit()
    slice_series = series.Series(gate_dc_v=0.65, coefficients=np.array([CURRENT, GM]), output_ohm=np.inf,
                                 residual_a=0.0)
    model_image = mc_bench.figures(spurs.Spurs(0.5, -41.0, 484.375, -50.0, -60.0, 31), 12.5, fit,
                                   slice_series)["model_image_dbc"]
    # transistors' image 3 dB above and 3 dB below the model's
    transistors = model_image - offset_db
    measured = spurs.Spurs(0.5, -41.0, 484.375, transistors, -60.0, 31)
    values = mc_bench.figures(measured, 12.5, fit, slice_series)
    assert values["model_err_db"] == pytest.approx(3.0, abs=1e-9)
    assert values["model_err_signed_db"] == pytest.approx(offset_db, abs=1e-9)


def test_model_image_follows_a_node_error():
    fit, node_gain = node_error_fit()
    slice_series = series.Series(gate_dc_v=0.65, coefficients=np.array([CURRENT, GM]), output_ohm=np.inf,
                                 residual_a=0.0)
    measured = spurs.Spurs(wanted_dbm=0.5, spur_dbc=-41.0, spur_mhz=484.375, image_dbc=-50.0, loft_dbc=-60.0,
                           spur_bin=31)
    values = mc_bench.figures(measured, 12.5, fit, slice_series)

    params = multipath.Params(series=np.array([CURRENT, GM]), amplitude_v=SWING, node_gain=node_gain,
                              on_edge_s=RAMP, off_edge_s=RAMP)
    bins = multipath.output_bins(params, [(1, 1.0, 0.0)], 32, 1 / (32 * LO_PERIOD), 33)
    assert values["model_image_dbc"] == pytest.approx(multipath.product_dbc(bins, 1, -1, 32), abs=0.1)
    assert values["model_err_signed_db"] == pytest.approx(values["model_image_dbc"] + 50.0, abs=1e-9)
    assert values["image_dbc"] == -50.0 and values["power_mw"] == 12.5
    # two of the twelve devices carry the node's 2 % against their mean
    assert values["fit_gain_sigma_pct"] == pytest.approx(100 * np.std([0.02] * 2 + [0] * 10), rel=0.2)
    assert values["skew_sigma_ps"] == pytest.approx(0, abs=0.05)


def test_garbled_record_gives_no_figures(tmp_path):
    slice_series = series.Series(gate_dc_v=0.65, coefficients=np.array([CURRENT, GM]), output_ohm=np.inf,
                                 residual_a=0.0)
    measured = spurs.Spurs(0.5, -41.0, 484.375, -50.0, -60.0, 31)
    with pytest.raises(window_fit.FitError):
        mc_bench.evaluate(CASES / "mc_garbled_paths.txt", measured, 12.5, slice_series)
    with pytest.raises(window_fit.FitError):
        mc_bench.evaluate(tmp_path / "paths.txt", measured, 12.5, slice_series)
