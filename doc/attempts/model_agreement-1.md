# model_agreement, attempt 1: LO skews taken at the switch gates

Date: 2026-12-21. Block: model (mc fit), extracted core.

The mc bench takes each path's turn-on and turn-off skew from the core's LO inputs L0 to L5,
the pre-driver outputs. Every one of the 18 slices has its own final inverter between L and its
switch gate (xsN_sw), with its own mismatch, so the edges that switch the path devices differ
from those at L. With the draws of fe48456 the row is missed in samples 1 and 2 (3.86 and
4.36 dB), whose transistor images sit near cancellation at -70.6 and -68.4 dBc. We tested
whether the skews at the switch gates close that gap.

We reran the eight tt samples with the sign-off seeds through a development copy of the mc
command, which saves the 18 switch gates beside the sign-off record and leaves the deck
otherwise unchanged. The records, the slice series, the netlist and the header came out
byte-identical to the clean-clone sign-off run of 3943967, so every image_dbc and model_err_db
was reproduced exactly. The model was then fed the same fitted devices, duty and edges, with
each path's skews taken as the mean of its three slices' edges at the switch gates
(mid-supply crossings, rising edge for turn-on). A second variant ran the three slices of
each path as separate devices at a third of the gain, and a third took the common duty and
edges from the switch gates as well.

Mismatch run at tt, 8 fixed seeds (`signoff sim signoff/dev_ma1.toml mc --corner tt --samples 8`,
2026-12-21, extracted core, the other blocks schematic); the model error carries its sign:

| Sample | Image, transistors | Model, skews at L | Error | Model, skews at the switch gates | Error |
|---|---|---|---|---|---|
| 1 | -70.63 dBc | -66.77 dBc | +3.86 dB | -66.64 dBc | +3.99 dB |
| 2 | -68.40 dBc | -64.03 dBc | +4.36 dB | -69.22 dBc | -0.82 dB |
| 3 | -47.78 dBc | -45.88 dBc | +1.91 dB | -45.49 dBc | +2.30 dB |
| 4 | -52.83 dBc | -51.40 dBc | +1.43 dB | -52.70 dBc | +0.13 dB |
| 5 | -47.91 dBc | -47.78 dBc | +0.13 dB | -47.02 dBc | +0.89 dB |
| 6 | -49.77 dBc | -49.25 dBc | +0.52 dB | -49.12 dBc | +0.65 dB |
| 7 | -44.72 dBc | -44.03 dBc | +0.69 dB | -43.67 dBc | +1.05 dB |
| 8 | -45.23 dBc | -46.10 dBc | -0.88 dB | -45.93 dBc | -0.70 dB |

The final inverters delay the edges by 23.9 to 24.3 ps on and 27.2 to 27.7 ps off. Within a
path the three slices spread by 0.25 to 0.36 ps (sigma), and the path means move the skews
by at most 0.33 to 0.78 ps against those at L. The 18 separate slices give the path-mean
result to 0.01 dB, because the model is linear in skews this small. The switch gates' own
duty (33.60 to 33.82 %) and edges (41 ps on, 29 ps off, 10-90 %) move the image by 0.2 dB or
less.

The model's image phasor moved by -68 to -85 dBc of the wanted tone. In sample 1 the move is
-84.7 dBc, 10 dB below the error phasor of -74.6 dBc. We lined up the model's and the
transistors' image phasors with the gate nodes' baseband phase, and in the six samples away
from cancellation the two agree within 3 to 12 deg. In sample 2 the model's phasor stands
95 deg from the transistors' with the skews at L and 91 deg with those at the switch gates,
so the error phasor only fell from -62.3 to -65.7 dBc. The levels there now agree by chance, not because
the model found the cancellation.

Result: not taken. The switch-gate skews are a real term of a few tenths of a picosecond,
but they are not what misses the row. Sample 1 stays out, sample 3 moves out, and the row is
still missed in 2 of 8 samples. With that alignment the error phasor left is -57 to -73 dBc,
and we have not traced it. The eight samples took 77.9 CPU minutes of ngspice, in 10 minutes
on 8 cores.
