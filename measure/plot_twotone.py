import json
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import spurs
from measure.model_bench import params_at
from model import multipath

LO_HZ = 500e6
LO_BIN = 64
TONE_BINS = (2, 3)      # fLO/32 and 3 fLO/64
TONE_SCALE = 0.5        # each tone half the single tone, so the peak drive is the same
TOP_BIN = LO_BIN * 9 // 2
ZOOM_BINS = 8
FLOOR_DBC = -160.0
USAGE = "usage: python3 -m measure.plot_twotone MODEL_PARAMS.json IMAGE [TITLE]"


class PlotError(ValueError):
    pass


class TwoTone(NamedTuple):
    f0_hz: float
    dbc: np.ndarray         # bins 0 to TOP_BIN against the tone at fLO + f1
    tone_dbm: float
    lower_im3_dbc: float    # fLO + 2 f1 - f2
    upper_im3_dbc: float    # fLO + 2 f2 - f1


def spectrum(parameters, lo_hz=LO_HZ):
    """The model's output with two equal baseband tones, each a balanced I/Q pair."""
    f0 = lo_hz / LO_BIN
    first, second = TONE_BINS
    tones = [(first, TONE_SCALE, 0.0), (second, TONE_SCALE, 0.0)]
    bins = multipath.output_bins(params_at(parameters, lo_hz), tones, LO_BIN, f0, TOP_BIN)
    power = spurs.bin_power(bins)
    reference = power[LO_BIN + first]
    if not reference > 0:
        raise PlotError("the model gives no tone at fLO + f1")
    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10(power / reference)
    return TwoTone(f0, dbc, float(10 * np.log10(reference / 1e-3)),
                   float(dbc[LO_BIN + 2 * first - second]), float(dbc[LO_BIN + 2 * second - first]))


def draw(found, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = np.maximum(found.dbc, FLOOR_DBC)
    numbers = np.arange(len(shown))
    figure, (whole, near) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100,
                                         gridspec_kw={"width_ratios": [3, 2]})
    whole.vlines(numbers / LO_BIN, FLOOR_DBC, shown, linewidth=0.8)
    whole.set_xlim(0, TOP_BIN / LO_BIN)
    whole.set_xlabel("frequency / fLO")

    # around the carrier, offset in MHz
    window = np.arange(LO_BIN - ZOOM_BINS, LO_BIN + ZOOM_BINS + 1)
    offset_mhz = (window - LO_BIN) * found.f0_hz / 1e6
    near.vlines(offset_mhz, FLOOR_DBC, shown[window], linewidth=1.2)
    first, second = TONE_BINS
    for number, text, side in ((LO_BIN + 2 * first - second, "2f1 - f2", "right"),
                               (LO_BIN + 2 * second - first, "2f2 - f1", "left")):
        near.annotate(f"{text}\n{found.dbc[number]:.1f} dBc", ((number - LO_BIN) * found.f0_hz / 1e6, shown[number]),
                      textcoords="offset points", xytext=(-3 if side == "right" else 3, 4), ha=side, fontsize=7)
    near.set_xlabel("offset from fLO (MHz)")

    for axes in (whole, near):
        axes.set_ylim(FLOOR_DBC, 10)
        axes.grid(True, linewidth=0.3)
    whole.set_ylabel(f"dBc (tone at fLO + f1, {found.tone_dbm:+.2f} dBm)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    return figure


def main(arguments=None):
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    try:
        if len(arguments) not in (2, 3):
            raise PlotError(USAGE)
        params_path, image_path = arguments[:2]
        try:
            parameters = json.loads(Path(params_path).read_text())
        except OSError as error:
            raise PlotError(f"cannot read {params_path}: {error.strerror}; the model bench writes it") from None
        except json.JSONDecodeError as error:
            raise PlotError(f"{params_path} is not JSON: {error}") from None
        found = spectrum(parameters)
        draw(found, arguments[2] if len(arguments) > 2 else "").savefig(image_path)
    except (PlotError, KeyError, TypeError, ValueError) as error:
        text = f"{error.args[0]} is missing" if isinstance(error, KeyError) else str(error)
        print(f"plot_twotone: {text}", file=sys.stderr)
        return 1
    print(f"tone_dbm = {found.tone_dbm:.3f}")
    print(f"lower_im3_dbc = {found.lower_im3_dbc:.3f}")
    print(f"upper_im3_dbc = {found.upper_im3_dbc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
