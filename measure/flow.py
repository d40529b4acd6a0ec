import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ["config.mk", "constraint.sdc", "post_cts.tcl", "tracks.tcl", "fastroute.tcl", "sta.tcl"]
RTL = "rtl/pohx6_ctrl.sv"
CORNERS = ("slow", "fast")
LIBERTY = {"SLOW_LIB": "sg13g2_stdcell_slow_1p08V_125C.lib", "FAST_LIB": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
STAGE = "ihp-sg13g2/pohx6_ctrl/base"
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]

# Each flow metric counted as a violation, by the log that holds it
FLOW_VIOLATIONS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
}
STA_VIOLATIONS = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations"]


class FlowError(RuntimeError):
    pass


# RUN

def prepare(run):
    """Copy the flow's inputs into run and clear what an earlier flow left there."""
    run.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run / folder, ignore_errors=True)
    for name in ["flow.log", "sta.log"]:
        (run / name).unlink(missing_ok=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, run / name)
    shutil.copy(ROOT / RTL, run / Path(RTL).name)


def run_logged(command, run, log_name, env=None):
    with open(run / log_name, "w") as log:
        result = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exit {result.returncode}; see {run / log_name}")
    return (run / log_name).read_text(errors="replace")


def run_flow(run, flow_home):
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
    run_logged(["make", "-f", str(makefile), f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}",
                "NUM_CORES=1", "finish"], run, "flow.log")


def run_sta(run, flow_home):
    env = dict(os.environ, RESULTS=str(run / "results" / STAGE))
    for name, lib in LIBERTY.items():
        env[name] = str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / lib)
    return run_logged(["openroad", "-no_init", "-threads", "1", "-exit", "sta.tcl"], run, "sta.log", env)


# REPORTS

def flow_violations(log_dir):
    """Placement, routing DRC and antenna violations from the flow's metrics, by key."""
    counts = {}
    for name, keys in FLOW_VIOLATIONS.items():
        path = Path(log_dir) / name
        if not path.is_file():
            raise FlowError(f"no flow metrics {path}")
        try:
            metrics = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FlowError(f"{path}: unreadable ({error})") from None
        for key in keys:
            value = metrics.get(key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise FlowError(f"{path}: no count {key}")
            counts[key] = value
    return counts


def read_sta(text):
    """Slack in ns per corner and the electrical violation counts from sta.tcl's lines."""
    slack = {"setup": {}, "hold": {}}
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("setup_slack_ns", "hold_slack_ns"):
            kind = words[0].split("_")[0]
            if len(words) != 3 or words[1] not in CORNERS:
                raise FlowError(f"unparsed line '{line}'")
            try:
                value = float(words[2])
            except ValueError:
                raise FlowError(f"unparsed line '{line}'") from None
            if not math.isfinite(value) or abs(value) > 1e3:
                raise FlowError(f"no constrained path: '{line}'")
            if words[1] in slack[kind]:
                raise FlowError(f"repeated line '{line}'")
            slack[kind][words[1]] = value
        elif words and words[0] in STA_VIOLATIONS:
            if len(words) != 2 or not re.fullmatch(r"\d+", words[1]) or words[0] in counts:
                raise FlowError(f"unparsed line '{line}'")
            counts[words[0]] = int(words[1])
    for kind, values in slack.items():
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise FlowError(f"no {kind} slack at {', '.join(missing)}")
    missing = [name for name in STA_VIOLATIONS if name not in counts]
    if missing:
        raise FlowError(f"no count {', '.join(missing)}")
    return slack, counts


def figures(log_dir, sta_text):
    """violations, worst setup slack and worst hold slack over both corners."""
    slack, sta_counts = read_sta(sta_text)
    violations = sum(flow_violations(log_dir).values()) + sum(sta_counts.values())
    return violations, min(slack["setup"].values()), min(slack["hold"].values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of pohx6_ctrl, slow and fast corners")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR/flow or build/flow)")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    run = args.out or (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow")
    run = run.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))

    start, cpu_start = time.monotonic(), os.times()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        prepare(run)
        run_flow(run, flow_home)
        sta_text = run_sta(run, flow_home)
        violations, setup, hold = figures(run / "logs" / STAGE, sta_text)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    cpu_end = os.times()
    cpu = (cpu_end.children_user - cpu_start.children_user) + (cpu_end.children_system - cpu_start.children_system)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU in {run}", file=sys.stderr)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
