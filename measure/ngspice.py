import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(ValueError):
    pass


def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        lines.append(f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(run_dir, name, deck, pdk_root, outputs=()):
    """Write run_dir/name.sp and run it in batch on one thread; return its log.

    The files in outputs are removed first, so a record left by an earlier run is never read."""
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text(spiceinit(pdk_root))
    (run_dir / f"{name}.sp").write_text(deck)
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=run_dir)
    log_path = run_dir / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SimulationError(f"ngspice failed (exit {result.returncode}); see {log_path}")
    return log


def numeric_rows(lines, path, error, first_number=1):
    """(line number, values) of each non-blank line; a field that is not a number raises error."""
    for number, line in enumerate(lines, first_number):
        fields = line.split()
        if not fields:
            continue
        try:
            yield number, [float(field) for field in fields]
        except ValueError:
            raise error(f"{path} line {number} is not numbers: {line.strip()[:60]!r}") from None


def read_table(path, required, error):
    """An ngspice wrdata table with its vector names on the first line, as {lower-case name: column}.

    A missing file, a missing column, a short or garbled row, or a sample that is not finite raises error."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as exception:
        raise error(f"cannot read {path}: {exception.strerror}") from None
    if len(lines) < 3:
        raise error(f"{path} holds fewer than two rows of data")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise error(f"{path} has no column {', '.join(missing)} among its columns {names}")
    rows = []
    for number, values in numeric_rows(lines[1:], path, error, first_number=2):
        if len(values) != len(names):
            raise error(f"{path} line {number} has {len(values)} fields, not {len(names)}")
        rows.append(values)
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise error(f"{path} holds a sample that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}
