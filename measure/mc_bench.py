"""One mismatch sample of the 500 MHz spectrum, run through signoff's header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import spurs

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

DECK = """\
pohx6 mismatch sample, fLO 500 MHz
.include {header}
.include {netlist}
.option method=gear klu
.param flo=500e6 tgrid=1p periods=1
.include {root}/benches/spectrum.inc
.end
"""


class SampleError(Exception):
    pass


def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        lines.append(f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run_sample(run_dir, header, netlist, pdk_root):
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text(spiceinit(pdk_root))
    (run_dir / "mc.sp").write_text(DECK.format(header=header, netlist=netlist, root=ROOT))
    record = run_dir / "vdiff.txt"
    record.unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", "-o", "mc.log", "mc.sp"], cwd=run_dir)
    log_path = run_dir / "mc.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SampleError(f"ngspice failed (exit {result.returncode}); see {log_path}")
    power = re.search(r"^power_mw = (\S+)$", log, re.M)
    if not power or not record.exists():
        raise SampleError(f"the transient left no power figure or record; see {log_path}")

    measured = spurs.measure(*spurs.read_record(record))
    return measured, float(power.group(1))


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
        measured, power = run_sample(run_dir, header, netlist, pdk_root)
    except (KeyError, SampleError, spurs.RecordError, OSError, ValueError) as error:
        print(f"mc_bench: {error}", file=sys.stderr)
        return 1

    print(f"wanted_dbm = {measured.wanted_dbm:.3f}")
    print(f"spur_dbc = {measured.spur_dbc:.3f}")
    print(f"spur_mhz = {measured.spur_mhz:.3f}")
    print(f"image_dbc = {measured.image_dbc:.3f}")
    print(f"loft_dbc = {measured.loft_dbc:.3f}")
    print(f"power_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
