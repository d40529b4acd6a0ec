import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import mc_bench

ROOT = Path(__file__).resolve().parent.parent


def run_command(environment):
    return subprocess.run([sys.executable, "-m", "measure.mc_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_spiceinit_loads_the_kit_models_on_one_thread():
    text = mc_bench.spiceinit("/kit")
    assert "set num_threads=1" in text.splitlines()
    for name in mc_bench.OSDI:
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
