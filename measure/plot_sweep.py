import json
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import spurs
from measure.sweep import point, product_name, ratio_of

LO_MHZ = np.arange(50, 1001, 10)
WANTED_LIMIT_DBM = -4.0
SPUR_LIMIT_DBC = -35.0
USAGE = "usage: python3 -m measure.plot_sweep MODEL_PARAMS.json IMAGE TITLE FLO_HZ FBB_HZ RECORD [...]"


class PlotError(ValueError):
    pass


class Point(NamedTuple):
    lo_mhz: float
    bb_mhz: float
    wanted_dbm: float
    spur_dbc: float
    product: str


def model_curve(parameters, lo_mhz=LO_MHZ):
    """The model's wanted tone and worst product at fBB = fLO/32, one row per fLO."""
    wanted, worst = [], []
    for lo in lo_mhz:
        found, _ = point(parameters, lo * 1e6, lo * 1e6 / spurs.LO_PER_BASEBAND)
        wanted.append(found.wanted_dbm)
        worst.append(found.spur_dbc)
    return np.asarray(lo_mhz, dtype=float), np.array(wanted), np.array(worst)


def transistor_points(records):
    """Spur finder's figures of each (fLO, fBB, record) transistor record."""
    found = []
    for lo_hz, bb_hz, path in records:
        lo_bin, bb_bin = ratio_of(lo_hz, bb_hz)
        measured = spurs.measure(*spurs.read_record(path), lo_bin, bb_bin)
        found.append(Point(lo_hz / 1e6, bb_hz / 1e6, measured.wanted_dbm, measured.spur_dbc,
                           product_name(measured.spur_bin, lo_bin, bb_bin)))
    return found


def draw(curve, points, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lo_mhz, wanted, worst = curve
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    top.plot(lo_mhz, wanted, color="tab:blue", linewidth=1, label="model, fBB = fLO/32")
    bottom.plot(lo_mhz, worst, color="tab:blue", linewidth=1, label="model, fBB = fLO/32")

    # transistor points grouped by their fBB ratio
    groups = {}
    for found in points:
        on_ratio = abs(found.lo_mhz / found.bb_mhz - spurs.LO_PER_BASEBAND) < 1e-9
        label = "extracted core, fBB = fLO/32" if on_ratio else f"extracted core, fBB = {found.bb_mhz:g} MHz"
        groups.setdefault((not on_ratio, label), []).append(found)
    for (other, label), group in sorted(groups.items()):
        style = dict(marker="s" if other else "o", linestyle="none", markersize=5,
                     color="tab:orange" if not other else "tab:green", label=label)
        top.plot([p.lo_mhz for p in group], [p.wanted_dbm for p in group], **style)
        bottom.plot([p.lo_mhz for p in group], [p.spur_dbc for p in group], **style)
        for found in group:
            bottom.annotate(found.product, (found.lo_mhz, found.spur_dbc), textcoords="offset points",
                            xytext=(5, -11) if other else (4, 5), fontsize=7)

    top.axhline(WANTED_LIMIT_DBM, color="tab:red", linewidth=0.8, label="limit -4 dBm at 500 MHz")
    bottom.axhline(SPUR_LIMIT_DBC, color="tab:red", linewidth=0.8, label="limit -35 dBc")
    top.set_ylim(-6, 5)
    bottom.set_ylim(-100, -20)
    top.set_ylabel("wanted (dBm)")
    bottom.set_ylabel("worst product (dBc)")
    bottom.set_xlabel("fLO (MHz)")
    bottom.set_xlim(0, 1050)
    top.set_title(title, fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    return figure


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        if len(arguments) < 6 or (len(arguments) - 3) % 3:
            raise PlotError(USAGE)
        params_path, image_path, title = arguments[:3]
        try:
            parameters = json.loads(Path(params_path).read_text())
        except OSError as error:
            raise PlotError(f"cannot read {params_path}: {error.strerror}; make sweep writes it") from None
        except json.JSONDecodeError as error:
            raise PlotError(f"{params_path} is not JSON: {error}") from None
        records = [(float(arguments[i]), float(arguments[i + 1]), arguments[i + 2])
                   for i in range(3, len(arguments), 3)]
        missing = [path for _, _, path in records if not Path(path).is_file()]
        if missing:
            raise PlotError(f"no record {', '.join(missing)}; make sweep, spectrum and spectrum50 write them")
        figure = draw(model_curve(parameters), transistor_points(records), title)
        figure.savefig(image_path)
    except (PlotError, spurs.RecordError, KeyError, TypeError, ValueError) as error:
        text = f"{error.args[0]} is missing" if isinstance(error, KeyError) else str(error)
        print(f"plot_sweep: {text}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
