import json
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from measure import spurs
from measure.model_bench import params_at
from model import multipath

LO_MHZ = (50, 100, 200, 300, 500, 700, 1000)
BB_MHZ = (1, 5, 10, 20, 50)
LARGEST_HARMONIC = 17


def ratio_of(lo_hz, bb_hz):
    ratio = Fraction(lo_hz).limit_denominator(1000) / Fraction(bb_hz).limit_denominator(1000)
    return ratio.numerator, ratio.denominator


def product_name(spur_bin, lo_bin, bb_bin):
    """k fLO + m fBB that lands on a bin: a product that six paths pass (k - m a multiple of 6) first, then the lowest |m|."""
    candidates = []
    for k in range(LARGEST_HARMONIC + 1):
        for sign in (1, -1):
            remainder = sign * spur_bin - k * lo_bin
            if remainder % bb_bin == 0:
                m = remainder // bb_bin
                candidates.append(((k - m) % 6 != 0, abs(m), k, m))
    if not candidates:
        return "?"
    _, _, k, m = min(candidates)
    lo = {0: "", 1: "fLO"}.get(k, f"{k}fLO")
    bb = {0: "", 1: "fBB", -1: "fBB"}.get(m, f"{abs(m)}fBB")
    if not lo:
        return bb or "DC"
    return lo + ("" if m == 0 else (" + " if m > 0 else " - ") + bb)


def point(parameters, lo_hz, bb_hz):
    lo_bin, bb_bin = ratio_of(lo_hz, bb_hz)
    found = multipath.tone_figures(params_at(parameters, lo_hz), lo_hz, lo_bin, bb_bin)
    return found, product_name(found.spur_bin, lo_bin, bb_bin)


def sweep(parameters):
    rows = ["| fLO (MHz) | fBB (MHz) | Wanted (dBm) | Worst product (dBc) | at (MHz) | Product |",
            "|---|---|---|---|---|---|"]
    for lo_mhz in LO_MHZ:
        for bb_mhz in sorted(set(BB_MHZ) | {lo_mhz / 32}):
            if bb_mhz * 2 >= lo_mhz:
                continue
            found, name = point(parameters, lo_mhz * 1e6, bb_mhz * 1e6)
            rows.append(f"| {lo_mhz} | {bb_mhz:g} | {found.wanted_dbm:.2f} | {found.spur_dbc:.1f} | "
                        f"{found.spur_mhz:.2f} | {name} |")
    return "\n".join(rows)


def points(parameters, records):
    """Model and transistors side by side at the fLO and fBB of each transistor record."""
    rows = ["| fLO (MHz) | fBB (MHz) | Wanted, model (dBm) | Wanted, transistors (dBm) | Worst, model (dBc) | "
            "Worst, transistors (dBc) | Transistors' worst product |",
            "|---|---|---|---|---|---|---|"]
    for lo_hz, bb_hz, path in records:
        lo_bin, bb_bin = ratio_of(lo_hz, bb_hz)
        model, _ = point(parameters, lo_hz, bb_hz)
        measured = spurs.measure(*spurs.read_record(path), lo_bin, bb_bin)
        rows.append(f"| {lo_hz / 1e6:g} | {bb_hz / 1e6:g} | {model.wanted_dbm:.2f} | {measured.wanted_dbm:.2f} | "
                    f"{model.spur_dbc:.1f} | {measured.spur_dbc:.1f} | "
                    f"{product_name(measured.spur_bin, lo_bin, bb_bin)} |")
    return "\n".join(rows)


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        if not arguments or (len(arguments) - 1) % 3:
            raise ValueError("usage: python3 -m measure.sweep MODEL_PARAMS.json [FLO_HZ FBB_HZ RECORD ...]")
        parameters = json.loads(Path(arguments[0]).read_text())
        records = [(float(arguments[i]), float(arguments[i + 1]), arguments[i + 2])
                   for i in range(1, len(arguments), 3)]
        print(sweep(parameters))
        if records:
            print()
            print(points(parameters, records))
    except (OSError, ValueError, KeyError, spurs.RecordError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
