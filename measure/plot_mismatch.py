import json
import re
import sys
from pathlib import Path

import numpy as np

LIMIT_DBC = -30.0
ROW = "spur_mismatch"
NAMES = ("spur_dbc", "image_dbc", "loft_dbc", "model_image_dbc")
TOLERANCE_DB = 0.0015   # the report rounds to three decimals
USAGE = "usage: python3 -m measure.plot_mismatch REPORT.json IMAGE [TITLE] [--corner tt]"


class PlotError(ValueError):
    pass


def read_report(path):
    """The spur_mismatch row's worst figure and its count of samples."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}; make signoff writes it") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}") from None
    try:
        items = report["checks"]["spec"]["items"]
        worst = float(report["figures"][f"spec.{ROW}"])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path} holds no spec figure {ROW}; was the mismatch run left out?") from None
    item = next((item for item in items if item.get("name") == ROW), None)
    match = re.search(r"(\d+) values from", item.get("text", "")) if item else None
    if not match:
        raise PlotError(f"{path}: the {ROW} row gives no count of samples")
    return worst, int(match.group(1))


def read_figures(path):
    """'name = number' lines of a command bench's log, the last of each name."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in NAMES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in NAMES if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    return figures


def samples(report_path, corner="tt"):
    """Per-sample figures {name: array} from the run folder beside the report, checked against it."""
    worst, count = read_report(report_path)
    folder = Path(report_path).parent / "spec" / "mc"
    found = sorted(folder.glob(f"{corner}_sample_*"), key=lambda item: int(item.name.rsplit("_", 1)[1]))
    numbers = [int(item.name.rsplit("_", 1)[1]) for item in found]
    if numbers != list(range(1, count + 1)):
        raise PlotError(f"the report counts {count} samples, {folder} holds samples {numbers or 'none'}")
    rows = [read_figures(item / "command.log") for item in found]
    table = {name: np.array([row[name] for row in rows]) for name in NAMES}
    if abs(table["spur_dbc"].max() - worst) > TOLERANCE_DB:
        raise PlotError(f"worst sample {table['spur_dbc'].max():.3f} dBc differs from the report's "
                        f"{worst:.3f} dBc; the run folder is not that report's")
    return np.array(numbers), table


def draw(numbers, table, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(numbers, table["spur_dbc"], "o", markersize=10, markerfacecolor="none", color="tab:blue",
              label="worst product")
    axes.plot(numbers, table["image_dbc"], "^", color="tab:orange", label="image fLO - fBB")
    axes.plot(numbers, table["loft_dbc"], "x", color="tab:green", label="LO feedthrough")
    axes.plot(numbers, table["model_image_dbc"], "^", markerfacecolor="none", color="tab:purple",
              label="image, model fed the sample's fit")
    axes.axhline(LIMIT_DBC, color="tab:red", linewidth=0.8, label="limit -30 dBc")
    axes.set_xticks(numbers)
    axes.set_xlim(numbers[0] - 0.5, numbers[-1] + 0.5)
    axes.set_ylim(-80, -25)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("dBc")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower center", fontsize=7, ncol=3)
    figure.tight_layout()
    return figure


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    corner = "tt"
    if "--corner" in arguments:
        index = arguments.index("--corner")
        corner = arguments[index + 1] if index + 1 < len(arguments) else ""
        del arguments[index:index + 2]
    try:
        if len(arguments) not in (2, 3) or not corner:
            raise PlotError(USAGE)
        numbers, table = samples(arguments[0], corner)
        draw(numbers, table, arguments[2] if len(arguments) > 2 else "").savefig(arguments[1])
    except PlotError as error:
        print(f"plot_mismatch: {error}", file=sys.stderr)
        return 1
    print("| Sample | Worst product (dBc) | Image (dBc) | LO feedthrough (dBc) | Image, model (dBc) |")
    print("|---|---|---|---|---|")
    for index, number in enumerate(numbers):
        print(f"| {number} | " + " | ".join(f"{table[name][index]:.1f}" for name in NAMES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
