# pohx6

pohx6 is a filterless six-path polyphase power upconverter on IHP SG13G2, built from sg13_lv MOS
and rppd only. Differential I/Q baseband and a clock at 6 fLO go in, and an open-drain pair
delivers about 0 dBm at fLO + fBB into 100 ohm differential. Six equal paths at 60 degree steps,
a 1/3-duty LO and a balanced baseband cancel every LO-harmonic product below 5fLO - fBB, so one
circuit serves many bands with no filter and no trim.

```
 BBIP BBIN BBQP BBQN                          CLKP CLKN  RST            EN
  |    |    |    |                              |    |    |              |
 +v----v----v----v---+ G0..G5 (x3 ties) +-------v----v----v-+ drv_en  +--v------------+
 | bb_combiner  rppd |---------------->G| lo_gen             |<--------| pohx6_ctrl    |
 | 6 phases, equal   |   +-----------+  | clock rx, RST and  |         | EN and flag   |
 | leg loads; GR     |   | pu_core   |  | EN synchronisers,  |         | synchronisers |
 +--^-------------+--+   | 18 slices |  | self-correcting    |         | sg13g2 cells  |
    | inject      |GR    | 18 final  |  | TSPC ring 110000   |         +--^-------+--^-+
 +--+-------------v--+   | inverters |  +--P0..P5, ENF-------+          CK|bias_en|  |
 | bias_gen          |   |           |      |         |               +--+-------v+ |
 | weak-inversion    |   |      L0..L17<-- lo_drv x6  +-------------->| clock_    | |
 | ref, replica loop,|   +--OUTP-OUTN+     (x3 ties)     P0..P5       | monitor,  | |
 | sinks on a ramp   |<-------------- bias enable (stopped clock: off) -| clk loss  | |
 +--------+----------+                                                +-----------+ |
          | RAMP        +-----------+                                   gates_low   |
          +------------>| gates_low |-------------------------------------------------+
                        +-----------+
```

## Results

The figures come from the sign-off run `signoff run signoff/pohx6.toml` and
`signoff run signoff/pu_core.toml` made by `.ci/run` on a clean clone of 3943967, 2026-12-21
(SIGNOFF OPEN for pohx6, every open item on the pending list; SIGNOFF PASS for pu_core;
373 CPU minutes, 62 minutes on 8 cores, `doc/ci-minutes.md`), fBB = fLO/32, one baseband
period. Source: "extracted" rows simulate the drawn path array's C-only extraction with the
other blocks as schematics; "schematic" rows simulate transistors with estimated wire loads only.
spec500, lostart, ringrec and the enable bench run the controller's routed netlist on the kit's
standard-cell transistors; the benches with EN high throughout run the analog top with its
enables on EN. The datasheet (`doc/datasheet.md`) gives the same figures with their conditions.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| wanted_500m: wanted tone, fLO 500 MHz | >= -4 dBm | +1.28 | -0.90 | -0.53 | +2.70 | extracted | spec500 |
| spur_500m: worst product DC to 4.5 fLO | <= -35 dBc | -50.1 | -51.1 | -43.7 | -47.6 | extracted | spec500 |
| spur_50m: the same at fLO 50 MHz | <= -35 dBc | -48.0 | -54.6 | -42.0 | -45.0 | extracted | spec50 |
| spur_mismatch: 8 fixed-seed samples, worst | <= -30 dBc | -39.6 (samples -47.8 to -39.6) | | | | extracted core | mc |
| power: supply power, fLO 500 MHz, with the controller | <= 40 mW (tt) | 38.5 |  |  |  | extracted | spec500 |
| lo_startup: cycles, RST released at 0.1, 0.5, 0.9 of a clock | <= 10 | 3 | 6 | 6 | 3 | schematic | lostart |
| function_tt: the whole circuit at tt | >= -4 dBm | +1.28 |  |  |  | extracted | spec500 |
| bias_startup: settling after supply ramp and EN | <= 2 us | 1.06 | 1.19 | 1.25 | 1.37 | schematic | bias |
| bias_stability: overshoot of the loop's control node | <= 10 % | 1.63 | 0.79 | 1.54 | 1.57 | schematic | bias |
| model_agreement: the model's image against the transistors', 8 samples, worst | <= 2 dB | 4.36 (samples 0.13 to 4.36) | | | | model on the extracted core's mismatch run | mc |
| logic_bench: failed checks | 0 | 0 |  |  |  | RTL in Icarus | logic |
| logic_reset: outputs unknown after reset | 0 | 0 |  |  |  | RTL in Icarus | logic |
| flow_violations: routing, placement, antenna, slew, capacitance, fanout | 0 | 0 |  |  |  | routed layout | flow |
| flow_setup: worst setup slack, slow and fast, 5 % derate, 1.0 ns | >= 0 ns | 0.303 |  |  |  | routed layout | flow |
| flow_hold: worst hold slack | >= 0 ns | 0.124 |  |  |  | routed layout | flow |
| spur_1g (stretch): worst product at fLO 1 GHz | <= -35 dBc | 27.3 | 41.1 | 40.9 | -48.2 | extracted | spec1g |
| lo_margin (project, pending): cycles with a 3.9 GHz clock | <= 10 | 3 | 999 | 999 | 3 | schematic | lostart39 |
| ring_recovery (project): forced states and late clock, worst | <= 10 | 5 | 6 | 6 | 5 | schematic | ringrec |
| combiner_image (project): combiner image sequence | <= -60 dBc | -65.5 | -64.3 | -64.9 | -65.1 | schematic | combiner |
| model_wanted_500m (project): the model's wanted tone | >= -4 dBm | +1.55 | -0.09 | -0.08 | +2.92 | model on transistor figures | model |
| combiner_model_image (project): the model's image fed the combiner's node gains | <= -60 dBc | -65.5 | -64.2 | -64.9 | -65.1 | model on schematic figures | combmodel |
| enable_drain_peak (project): drain peak of every EN, RST and clock window over the running peak | <= 50 mV | -5.3 | -0.3 | 0.4 | -5.6 | extracted core, controller at transistor level | enable |
| enable_whole_pulses (project): shortest LO pulse at an enable edge, share of a third of a period | >= 0.9 | 0.914 | 0.987 | 0.981 | 1.001 | extracted core, controller at transistor level | enable |
| gates_low_current (project): path current a side at the gate peak when gates_low rises | <= 0.1 mA | 0.020 | 0.058 | 0.001 | 0.005 | schematic | bias |
| clock_loss_trip (project): detector trip, clock stopped low and high | 100 to 2000 ns | 643 / 637 | 1037 / 1037 | 703 / 703 | 406 / 397 | schematic | bias |
| clock_loss_release (project): detector release after a restart | <= 10 ns | 0.55 / 0.48 | 0.90 / 0.75 | 0.90 / 0.75 | 0.38 / 0.33 | schematic | bias |
| gate_restart_overshoot (project): gate DC overshoot on EN rising and on a clock restart | <= 10 % | 0.59 / 0.58 | 0.56 / 0.50 | 1.89 / 1.86 | 0.98 / 0.96 | schematic | bias |
| bias_off_without_clock (project): gate DC after a power-up with no clock | <= 0.1 V | 0.040 | 0.061 | 0.039 | 0.028 | schematic | bias |

Other figures of the same run at tt, 500 MHz: image -62.2 dBc, LO feedthrough -86.4 dBc, drain
peak 1.47 V (1.64 V at ff_cold, 1.76 V at ff_cold and 50 MHz; the kit's process specification
states the thin-oxide MOS to 1.65 V, so the 50 MHz figure is listed in `signoff/pending`). The
power row holds at tt only (38.5 mW with the controller, its clock monitor and gates_low, against
38.3 mW without them); at ff_cold spec500 draws 45.1 mW. From lostart, with the controller in
place: LO duty 33.43 to 33.45 % and skew 1.1 ps at tt (32.80 to 33.06 % at ss_cold, 6.8 ps at
ss_hot), pre-driver edges 31 ps at tt, 46 ps at ss_hot and 23 ps at ff_cold (10 to 90 %). The
duty comes from a flop output trimmed at tt by a skewed buffer; three formers that set it by
edges of one polarity moved it over the corners more than the buffer does and are recorded in
`doc/attempts/` (lo_duty-1 to lo_duty-3). In the mismatch run the worst product lies between
-47.8 and -39.6 dBc over the samples, the image between -44.7 and -70.6 dBc and the LO
feedthrough between -42.2 and -61.9 dBc. The new blocks changed every sample's draws, and two
samples now sit near the image's cancellation, where the model misses by 3.9 and 4.4 dB, so
model_agreement stands in `signoff/pending` (design notes, Mismatch fit and the agreement row).

The controller's figures: the Icarus bench ran 45,564 checks with no failure and the reset test
32,188 with no unknown output; the flow routed it with no violation and 0.303 ns of setup and 0.124 ns
of hold slack at 1.0 ns over the slow and fast corners with a 5 % derate. In the enable bench
every EN, RST and clock window stayed 0.3 to 467 mV under the running drain peak except the RST
release at a baseband peak, which came within 0.4 mV of it (ss_cold).

The worst product at tt and ss_cold is 3fLO + 3fBB at 1546.9 MHz (-50.1 and -43.7 dBc). The
six paths' even-order common-mode current ripples the drains' common mode, which the 100 ohm
load leaves open, and that ripple with the differential swing acts back on the conducting
devices. The multipath model carries no drain term and leaves this product out; terminating
the output's common mode would lower it by 8 to 10 dB (design notes, What sets 3fLO+3fBB). The LO generator holds its pattern with a 3 GHz clock
at every corner, but with a 3.9 GHz clock (the 30 % margin of the plan) only at tt and ff_cold:
its limit at ss_hot is 3.1 to 3.2 GHz, and three attempts at a faster structure are recorded
in `doc/attempts/`. For the same reason the stretch row at 1 GHz (a 6 GHz clock) is met only at
ff_cold.

The spectrum below is the spec500 bench at tt from the same run; `make spectrum` makes it again.

![500 MHz output spectrum at tt](doc/spectrum500_tt.png)

The drawn path array (`make layout-png`):

![pu_core layout](doc/pu_core_layout.png)

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.
The datasheet is `doc/datasheet.md`, the design notes are in `doc/design.md`, the review table
in `doc/design_review.rst`.

## Set-up and use

The project needs this machine's tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout's Python (`$PYTHON_EXE`) for the layout script, Magic and Netgen (which signoff runs for
LVS and extraction), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts at
`$FLOW_HOME` for the controller, Python 3 with venv, and `signoff`, the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

```
make spectrum     # the 500 MHz spectrum at typical, plot in doc/spectrum500_tt.png
make test         # the Python tests (model, spur finder, window fit, LO pattern, bench measurements, finger merge)
```

Both make a virtual environment with the pinned packages of `requirements.txt` first (the model
and the measurements need numpy alone, so scipy, which the specification names for the model,
is not installed); `make
spectrum` also draws the path array and extracts it. Other targets: `make signoff` (the whole
sign-off run), `make gds` and `make extracted` (the drawn array and its merged extraction),
`make ctrl` (the controller through the OpenROAD flow and its gate-level SPICE), `make logic` (its Icarus benches), `make layout-png`, `make slice` (the level chain of one slice), `make settling` (two consecutive
periods at 500 and 50 MHz), `make loop` (bias loop gain and phase margin at every corner),
`make stress` (peak device voltages in the path array), `make products` (the model against
the transistors product by product), `make sweep` (the model over fLO and fBB with transistor
points), `make noise` (the `.noise` estimate), `make crossed` (block benches at the
crossed corners), and the datasheet's plots: `make spectrum50`, `make twotone`, `make sweep-png`,
`make mismatch-png`. `.ci/run` builds, runs `signoff run`
on every configuration in `signoff/` and runs the tests.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: bb_combiner, bias_gen, gates_low, clock_monitor, lo_gen, lo_drv, pu_core, and the top (pohx6_analog and pohx6) |
| `rtl/`, `flow/` | the controller pohx6_ctrl in SystemVerilog and its OpenROAD flow set-up |
| `layout/` | the klayout.db script of the path array and its picture script |
| `benches/` | ngspice decks: spectrum (spec500, spec50, spec1g), lostart, lostart39, ringrec, bias, combiner, core_skew, slice, settling, stress, the enable bench's fixtures; the controller's Icarus benches (`benches/logic/`); configurations of the make-only benches |
| `model/` | the multipath model (numpy only) |
| `measure/` | bench measurements and the command benches: the FFT spur finder, the LO pattern counter, the mismatch bench with its window fit, the slice series, the switching series, the model and combiner-model benches, the product table and the sweep, the bias loop-gain bench, the enable bench, the logic bench and the flow script, the plots |
| `tools/` | the finger merge of the extracted path array, the controller's SPICE writer, the CI minutes table |
| `signoff/` | the configurations (pohx6, pu_core), the locked limits and the pending list |
| `tests/` | pytest tests, planted faults (`tests/faults/`), project test inputs (`tests/cases/`) |
| `doc/` | datasheet (`datasheet.md`), design notes, review table (`design_review.rst`), design failures, attempts on unmet rows (`attempts/`), CI minutes, plots |
