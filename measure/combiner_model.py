import os
import sys
from pathlib import Path

import numpy as np

from measure import ngspice
from measure import series as slice_series

ROOT = Path(__file__).resolve().parent.parent
NODES = 6
LO_BIN = 32
F_LO = 500e6
ROTATION = np.exp(1j * np.pi / 3)

DECK = """\
pohx6 combiner node gains for the model
.include {header}
.include {netlist}
.include {root}/benches/combiner.inc
.end
"""


class CombinerError(ValueError):
    pass


def read_nodes(path):
    """Complex phasors of the six gate nodes from an ngspice wrdata of v(g0) .. v(g5)."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CombinerError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) != 1 or len(lines[0]) != 3 * NODES:
        raise CombinerError(f"{path} must hold one line of {3 * NODES} columns (frequency, real, imaginary a node)")
    try:
        values = np.array([float(field) for field in lines[0]]).reshape(NODES, 3)
    except ValueError:
        raise CombinerError(f"{path} holds a field that is not a number") from None
    if not np.isfinite(values).all():
        raise CombinerError(f"{path} holds NaN or infinite values")
    return values[:, 1] + 1j * values[:, 2]


def node_gains(phasors):
    """Each node's phasor against the positive sequence, node k turned back by k*60 deg."""
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.shape != (NODES,):
        raise CombinerError(f"need {NODES} node phasors, got shape {phasors.shape}")
    turned = phasors * ROTATION ** -np.arange(NODES)
    positive = turned.mean()
    if not abs(positive) > 1e-3 * np.abs(phasors).mean():
        raise CombinerError("the nodes carry no positive sequence")
    return turned / positive, abs(positive)


def model_image_dbc(gains, amplitude_v, series):
    """The model's image at fLO = 500 MHz with nominal paths and the combiner's node gains."""
    from model import multipath

    params = multipath.Params(series=series.coefficients, amplitude_v=amplitude_v, node_gain=gains,
                              load=multipath.Load(output_ohm=series.output_ohm))
    bins = multipath.output_bins(params, [(1, 1.0, 0.0)], LO_BIN, F_LO / LO_BIN, LO_BIN + 1)
    wanted = abs(bins[LO_BIN + 1])
    if wanted <= 0:
        raise CombinerError("the model gives no wanted tone")
    return float(20 * np.log10(abs(bins[LO_BIN - 1]) / wanted))


def run_combiner(run_dir, header, netlist, pdk_root):
    deck = DECK.format(header=header, netlist=netlist, root=ROOT)
    ngspice.run(run_dir, "combiner", deck, pdk_root, outputs=("nodes.txt",))
    return read_nodes(Path(run_dir) / "nodes.txt")


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
        gains, amplitude = node_gains(run_combiner(run_dir, header, netlist, pdk_root))
        series = slice_series.run(run_dir, header, netlist, pdk_root)
        image = model_image_dbc(gains, amplitude, series)
    except KeyError as error:
        print(f"combiner_model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (CombinerError, slice_series.SeriesError, OSError, ValueError) as error:
        print(f"combiner_model: {error}", file=sys.stderr)
        return 1

    print(f"image_dbc = {image:.3f}")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"node_gain_spread_pct = {100 * np.ptp(np.abs(gains)):.4f}")
    print(f"node_phase_spread_deg = {np.degrees(np.ptp(np.angle(gains))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
