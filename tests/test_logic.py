import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import logic
from measure.logic import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# SUMMARY LINES

def test_counts_read_zero_and_nonzero():
    assert logic.summary(case("logic_pass.log"), "failures") == 0
    assert logic.summary(case("logic_failures.log"), "failures") == 3
    assert logic.summary(case("logic_unknowns.log"), "unknowns") == 5


def test_count_is_not_taken_from_checks():
    assert logic.one_count(case("logic_unknowns.log"), "checks") == 32188
    assert logic.one_count(case("logic_unknowns.log"), "unknowns") == 5


@pytest.mark.parametrize("name, count", [("logic_garbled.log", "failures"),
                                         ("logic_missing.log", "failures"),
                                         ("logic_pass.log", "unknowns"),
                                         ("logic_no_checks.log", "unknowns"),
                                         ("logic_timeout.log", "unknowns")])
def test_bad_summary_fails(name, count):
    with pytest.raises(BenchError):
        logic.summary(case(name), count)


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 'failures' lines"):
        logic.summary(case("logic_failures.log") + "failures = 0\n", "failures")


# ICARUS RUNS

def test_broken_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="does not compile"):
        logic.run_bench([CASES / "logic_broken_tb.sv"], "logic_broken_tb", tmp_path, "failures")


def test_endless_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exit"):
        logic.run_bench([CASES / "logic_endless_tb.sv"], "logic_endless_tb", tmp_path, "failures")


def test_bench_without_summary_fails(tmp_path):
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        logic.run_bench([CASES / "logic_silent_tb.sv"], "logic_silent_tb", tmp_path, "failures")


def test_controller_passes(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.logic"], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 0", "unknowns = 0"]


def test_short_flag_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/ctrl_flag_short.patch")],
                   cwd=tmp_path, check=True)
    name, top, bench = logic.BENCHES[0]
    count = logic.run_bench([tmp_path / "rtl/pohx6_ctrl.sv", ROOT / bench], top, tmp_path / "run", name)
    assert count > 0
