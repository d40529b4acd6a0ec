import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/pohx6_ctrl.sv"]
BENCHES = [
    ("failures", "pohx6_ctrl_tb", "benches/logic/pohx6_ctrl_tb.sv"),
    ("unknowns", "pohx6_ctrl_reset_tb", "benches/logic/pohx6_ctrl_reset_tb.sv"),
]
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]


class BenchError(RuntimeError):
    pass


def one_count(log, name):
    """The number on the single line 'name = N' of a log; absent, repeated or garbled raises."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unparsed line '{lines[0]}'")
    return int(match.group(1))


def summary(log, name):
    """The bench's count of name, from a log that also shows a non-zero number of checks."""
    if re.search(r"^\s*(timeout|FATAL|ERROR)", log, re.M | re.I):
        raise BenchError("the bench stopped before its summary")
    checks = one_count(log, "checks")
    if checks == 0:
        raise BenchError("the bench made no checks")
    return one_count(log, name)


def run_bench(sources, top, work, name):
    """Compile and run one Icarus bench in work; return its count of name."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    log_path = work / f"{top}.log"
    image.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)

    built = subprocess.run([*COMPILE, "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} does not compile:\n{built.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", image.name], cwd=work, capture_output=True, text=True)
    log_path.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top}: vvp exit {ran.returncode}; see {log_path}")
    try:
        return summary(ran.stdout, name)
    except BenchError as error:
        raise BenchError(f"{top}: {error}; see {log_path}") from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    status = 0
    for name, top, bench in BENCHES:
        try:
            count = run_bench([ROOT / path for path in RTL] + [ROOT / bench], top, work, name)
        except (BenchError, OSError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {count}")
    return status


if __name__ == "__main__":
    sys.exit(main())
