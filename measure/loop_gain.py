"""Loop gain of the bias generator's replica loop, by Tian's double injection at VCTRL."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import ngspice

CELL = "bias_gen"
OPENED = "bias_gen_open"
BREAK_NODE = "vctrl"
LOAD_SIDE = "vctrl_load"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
START_HZ = 1.0
STOP_HZ = 10e9
POINTS_PER_DECADE = 40

DECK = """\
pohx6 bias loop gain, Tian injection at VCTRL
.include {header}
.include {netlist}
.option method=gear
{opened}
VDD vdd 0 {{vdd}}
VLOAD drain_supply 0 {{vdd}}
VEN enable_source 0 {{vdd}}
REN enable_source bias_en 1k

* BASEBAND LEGS AT 0.6 V CM, 200 OHM
VIP source_ip 0 0.6
VIN source_in 0 0.6
VQP source_qp 0 0.6
VQN source_qn 0 0.6
RIP source_ip bbip 200
RIN source_in bbin 200
RQP source_qp bbqp 200
RQN source_qn bbqn 200

XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 bias_en gr g0 g1 g2 g3 g4 g5 ramp vctrl_amp vctrl_gates {opened_name}

* BREAK, amplifier side first
VPROBE vctrl_amp vctrl_gates dc 0 ac 1
IPROBE 0 vctrl_amp dc 0 ac 0

* PATH ARRAY, six-path ties, every switch held on, drains at the supply
XCORE vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5
+ drain_supply drain_supply pu_core
CW_G0 g0 0 45f
CW_G1 g1 0 45f
CW_G2 g2 0 45f
CW_G3 g3 0 45f
CW_G4 g4 0 45f
CW_G5 g5 0 45f
CW_GR gr 0 10f

.control
set wr_singlescale
set wr_vecnames
op
print v(vctrl_amp) v(gr) v(g0)
{voltage_sweep}alter vprobe acmag=0
alter iprobe acmag=1
{current_sweep}.endc
.end
"""

SWEEP = """\
ac dec {points} {start} {stop}
let voltage_re = real(v(vctrl_amp))
let voltage_im = imag(v(vctrl_amp))
let current_re = real(i(vprobe))
let current_im = imag(i(vprobe))
wrdata {record} voltage_re voltage_im current_re current_im
"""


class LoopError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(netlist_text, cell=CELL, opened_name=OPENED):
    """Copy of CELL whose MOS gates on VCTRL move to a new port, with VCTRL as a port too."""
    lines = logical_lines(netlist_text)
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            start = number
            break
    if start is None:
        raise LoopError(f"the netlist holds no subcircuit {cell}")
    end = None
    for number in range(start + 1, len(lines)):
        if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends":
            end = number
            break
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")

    header = lines[start].split()
    header[1] = opened_name
    body = [" ".join(header + [BREAK_NODE, LOAD_SIDE])]
    moved = 0
    drivers = 0
    for line in lines[start + 1:end]:
        fields = line.split()
        models = [field.lower() for field in fields if "=" not in field]
        if fields and fields[0][:1].lower() == "x" and len(models) >= 6 and models[5] in MOS_MODELS:
            if fields[1].lower() == BREAK_NODE:
                drivers += 1
            if fields[2].lower() == BREAK_NODE:
                fields[2] = LOAD_SIDE
                moved += 1
                line = " ".join(fields)
        body.append(line)
    body.append(f".ends {opened_name}")
    if moved == 0 or drivers == 0:
        raise LoopError(f"{cell} has no MOS gate ({moved}) or drain ({drivers}) on {BREAK_NODE}")
    return "\n".join(body) + "\n", moved


def loop_gain(voltage_run, current_run):
    """Tian's return ratio from the two injections, each (node voltage, probe current) on the
    amplifier side of the break."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def figures(frequency, gain):
    """DC loop gain, unity-gain frequency and phase margin of a negative-feedback loop."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != gain.shape:
        raise LoopError("too few or unequal frequency points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise LoopError("frequencies not rising or loop gain not finite")
    if gain[0].real <= 0:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz is not positive ({gain[0]:.3g}): not a negative-feedback loop")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below 1 in the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    # log-frequency interpolation between the points around the crossing
    f0, f1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = m0 / (m0 - m1)
    unity = 10 ** (f0 + share * (f1 - f0))
    phase_at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return {
        "loop_gain_db": 20 * np.log10(magnitude[0]),
        "unity_mhz": unity / 1e6,
        "phase_margin_deg": 180 + np.degrees(phase_at_unity),
    }


def read_run(path):
    """Frequency, complex voltage and complex current from one wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path} line {number} is not numbers") from None
        if len(values) != 5:
            raise LoopError(f"{path} line {number} has {len(values)} columns, not 5")
        rows.append(values)
    if len(rows) < 3:
        raise LoopError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def run(run_dir, header, netlist, pdk_root):
    run_dir = Path(run_dir)
    opened, _ = open_loop(Path(netlist).read_text())
    sweep = {f"{name}_sweep": SWEEP.format(points=POINTS_PER_DECADE, start=START_HZ, stop=STOP_HZ,
                                           record=f"{name}_injection.txt")
             for name in ("voltage", "current")}
    deck = DECK.format(header=header, netlist=netlist, opened=opened, opened_name=OPENED, **sweep)
    ngspice.run(run_dir, "loop", deck, pdk_root, outputs=("voltage_injection.txt", "current_injection.txt"))

    frequency, v1, i1 = read_run(run_dir / "voltage_injection.txt")
    frequency2, v2, i2 = read_run(run_dir / "current_injection.txt")
    if frequency.shape != frequency2.shape or not np.allclose(frequency, frequency2):
        raise LoopError("the two injections have different frequency points")
    return figures(frequency, loop_gain((v1, i1), (v2, i2)))


def main():
    try:
        result = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"])
    except (KeyError, LoopError, OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
