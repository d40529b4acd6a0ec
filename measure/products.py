import json
import sys
from pathlib import Path

import numpy as np

from measure import spurs
from measure.model_bench import PRODUCTS, EVEN_LO_REACH, params_at, switching_key
from model import multipath

NAMES = {"wanted": "wanted fLO+fBB (dBm)", "image": "image fLO-fBB", "loft": "LO feedthrough fLO",
         "lo3_bb3": "3fLO+3fBB", "lo3_bbm3": "3fLO-3fBB", "lo1_bbm5": "fLO-5fBB", "lo1_bb7": "fLO+7fBB",
         "lo5_bbm1": "5fLO-fBB (outside the band)", "lo2_worst": "worst 2fLO+m fBB, m from -8 to 8",
         "spur": "worst in band (dBc)"}
TOP_BIN = 5 * spurs.LO_BIN + EVEN_LO_REACH


def levels(bins, lo_bin=spurs.LO_BIN):
    """Named levels of one spectrum: the wanted tone in dBm, the rest in dBc."""
    found = spurs.judge(bins[:spurs.BAND_TOP_BIN + 1], 1.0, lo_bin)
    result = {"wanted": found.wanted_dbm, "spur": found.spur_dbc}
    for name, k_lo, m_bb in PRODUCTS:
        result[name] = multipath.product_dbc(bins, k_lo, m_bb, lo_bin)
    result["lo2_worst"] = max(multipath.product_dbc(bins, 2, m, lo_bin) for m in range(-EVEN_LO_REACH, EVEN_LO_REACH + 1))
    return result


def record_levels(path, periods):
    """Levels of the first record 1/f0 long in an ngspice vdiff record of that many."""
    time, value = spurs.read_record(path)
    period = spurs.record_period(time, value, periods=periods)
    return levels(spurs.phasors(time, value, time[0], period, TOP_BIN))


def model_levels(parameters, lo_hz, measured_switching=False):
    params = params_at(parameters, lo_hz, measured_switching)
    bins = multipath.output_bins(params, [(1, 1.0, 0.0)], spurs.LO_BIN, lo_hz / spurs.LO_BIN, TOP_BIN)
    return levels(bins)


def table(parameters, records):
    """Markdown rows: product, then model and transistors at each fLO."""
    columns = []
    for lo_hz, path, periods in records:
        mhz = f"{lo_hz / 1e6:g} MHz"
        columns.append((f"{mhz} model, pulse", model_levels(parameters, lo_hz)))
        if switching_key(lo_hz) in parameters.get("switching", {}):
            columns.append((f"{mhz} model, switching bench", model_levels(parameters, lo_hz, True)))
        columns.append((f"{mhz} transistors", record_levels(path, periods)))
    lines = ["| Product | " + " | ".join(name for name, _ in columns) + " |", "|---" * (1 + len(columns)) + "|"]
    for key, label in NAMES.items():
        cells = [f"{levels_[key]:.1f}" if levels_[key] > -200 else "below -200" for _, levels_ in columns]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    usage = "usage: python3 -m measure.products MODEL_PARAMS.json FLO_HZ RECORD PERIODS [FLO_HZ RECORD PERIODS ...]"
    try:
        if len(arguments) < 4 or (len(arguments) - 1) % 3:
            raise ValueError(usage)
        parameters = json.loads(Path(arguments[0]).read_text())
        records = [(float(arguments[i]), arguments[i + 1], int(arguments[i + 2]))
                   for i in range(1, len(arguments), 3)]
        print(table(parameters, records))
    except (OSError, ValueError, KeyError, spurs.RecordError) as error:
        print(f"products: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
