"""Plot of one baseband period's output spectrum against the spurious limit."""

import sys

import numpy as np

from measure import spurs

LIMIT_DBC = -35.0


def plot(record_path, image_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, value = spurs.read_record(record_path)
    period = spurs.record_period(time, value)
    power = spurs.bin_power(spurs.phasors(time, value, time[0], period))
    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10(power / power[spurs.WANTED_BIN])
    bins = np.arange(len(dbc))
    flo_multiple = bins / spurs.LO_PER_BASEBAND

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.vlines(flo_multiple, -120, dbc, linewidth=0.8)
    axes.axhline(LIMIT_DBC, color="tab:red", linewidth=0.8, label="limit -35 dBc")
    axes.set_xlim(0, 4.5)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency / fLO")
    axes.set_ylabel("dBc")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python -m measure.plot_spectrum RECORD IMAGE [TITLE]")
    plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
