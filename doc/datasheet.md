# pohx6 datasheet

pohx6 is a filterless six-path polyphase power upconverter on IHP SG13G2, built from sg13_lv MOS
and rppd only. It takes differential I/Q baseband up to 50 MHz and a clock at 6 fLO, and its
open-drain output pair delivers about +1.3 dBm at fLO + fBB into 100 ohm differential at a
500 MHz LO and tt (Performance). Six equal paths at 60 degree steps, driven by a 1/3-duty LO and
a balanced baseband, cancel every LO-harmonic product below 5fLO - fBB, so the output needs no
band filter. There is no trim or calibration. The path array with its final LO inverters is
drawn as a common-centroid array of 18 slices, 120.0 x 65.4 um. The combiner, bias generator,
LO generator, LO pre-drivers, clock monitor and gates_low flag are schematics, and the enable
controller is a routed standard-cell block simulated at transistor level.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Supply of every block. The output chokes return to it off chip. |
| VSS | supply | 0 V | Ground. |
| BBIP, BBIN | input | 0.6 V common mode, 0.2 V peak a leg | In-phase baseband, differential, up to 50 MHz. |
| BBQP, BBQN | input | 0.6 V common mode, 0.2 V peak a leg | Quadrature baseband, differential. Q = A sin(wBB t) against I = A cos(wBB t) gives the tone at fLO + fBB. |
| CLKP, CLKN | input | CMOS, 0 V to VDD | Complementary clock at 6 fLO, 30 ps edges. |
| RST | input | CMOS | Reset, active high, asynchronous. It enables the LO drivers at once and restarts the EN-off sequence. The LO ring runs while RST is high and is preset to its 110000 state for one clock after RST falls. |
| EN | input | CMOS | Enable, active high, synchronised to P0 inside. When EN falls, the gate bias ramps down first and the LO drivers stop after it. When EN rises, both start. |
| OUTP, OUTN | output | open drain, swings above VDD | Differential RF output. Each drain is fed from VDD by an external choke, with 100 ohm between the two. |

## Enable, reset and clock loss

An on-chip controller (`pohx6_ctrl`, sg13g2 standard cells clocked by the LO phase P0)
sequences the enable, so the output chokes' current never stops abruptly.

| Event | What happens |
|---|---|
| EN falls | Two LO periods later the gate bias starts to ramp down (200 ns or more). When the ramp is near its top, the gates are at their off level, and three LO periods later the LO drivers stop, each after a whole pulse. |
| EN rises | Two LO periods later the bias starts (within 2 us) and one period after that the LO drivers start. |
| RST | Asynchronous, active high. It enables the LO drivers at once and restarts the EN-off sequence, and never gates the bias. The LO ring keeps running while RST is high and is preset to its 110000 state for one clock after RST falls. |
| Clock stopped | A clock-loss detector turns the bias off after 0.4 to 1.04 us, so the gates ramp down with the ring held in its last state. It releases within 1 ns of the clock's first edges. |
| Power-up without a clock | The detector powers up tripped, so the bias stays off until the clock runs. |

EN must be held for at least two LO periods to be seen. The EN synchroniser has no reset, so
after power-up it takes two LO periods to follow EN. The LO ring runs while RST is high, so
this has happened by the time RST falls.

## Operating conditions

These are the specification's conditions with the readings that the design takes where it
leaves a value open.

| Parameter | Condition |
|---|---|
| Supply | 1.08 to 1.32 V, 1.20 V typical |
| Temperature | -40 to 85 C |
| LO frequency | 50 and 500 MHz (binding), 1 GHz (stretch) |
| Baseband source | each of the four legs through 200 ohm, 0.4 V peak differential open-circuit (0.2 V peak a leg) on 0.6 V |
| Clock source | CLKP and CLKN complementary, 0 V to VDD, 30 ps 10 to 90 % edges, each through 50 ohm |
| RST, EN source | CMOS levels, 100 ps edges, through 1 kohm |
| Output load | a 1 uH choke with 0.5 ohm from each drain to VDD, in parallel with 20 x 2 pi fLO x 1 uH (Q = 20 at the carrier), 100 ohm between OUTP and OUTN and 150 fF on each output |
| Measurement | fBB = fLO/32, one baseband period after settling, unwanted products in every bin from DC to 4.5 fLO except the wanted one |

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

## Performance

Unless a row says otherwise, the figures come from the sign-off run `.ci/run` on a clean clone
of 3943967 (2026-12-21), that is `signoff run signoff/pohx6.toml` (SIGNOFF OPEN) and
`signoff run signoff/pu_core.toml` (SIGNOFF PASS). Sources:

- extracted: the drawn path array's C-only extraction, with the other blocks as schematics.
- schematic: transistors with estimated wire loads only.
- model: the multipath model, fed parameters from block benches of the same corner.
- RTL in Icarus and routed layout: the controller's logic bench and its OpenROAD flow.

The sign-off tool reports these rows as "met on the schematic" because the configuration's top
is not drawn. The path array inside it is the extraction. spec500, lostart, ringrec and the
enable bench run the controller's routed netlist at transistor level. spec50, spec1g and the
mismatch run hold EN high throughout, so they run the analog top with its enables on EN.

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

A value of 999 cycles means that no correct pattern was held. The power limit applies at tt only.
Where a bench prints several values under a row (the enable bench's windows, the detector's two
stops), the table gives the worst, or both values separated by a slash. The 1 GHz stretch row needs a 6 GHz clock, at
which the LO ring holds its pattern only at ff_cold. With a 3.9 GHz clock the ring holds its
pattern at tt and ff_cold only, and both rows stand in `signoff/pending` with their best figures.

Other figures printed by the spectrum and LO benches of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|
| Image fLO - fBB, 500 MHz (dBc) | -62.2 | -51.8 | -56.5 | -62.8 | extracted | spec500 |
| LO feedthrough, 500 MHz (dBc) | -86.4 | -88.7 | -92.3 | -86.4 | extracted | spec500 |
| Wanted tone, 50 MHz (dBm) | +1.70 | -0.56 | +0.07 | +3.10 | extracted | spec50 |
| Image fLO - fBB, 50 MHz (dBc) | -72.9 | -68.5 | -74.0 | -71.6 | extracted | spec50 |
| LO feedthrough, 50 MHz (dBc) | -82.1 | -81.4 | -78.4 | -81.4 | extracted | spec50 |
| Supply power, 50 MHz (mW) | 31.5 | 25.8 | 17.9 | 36.1 | extracted | spec50 |
| Supply power, 500 MHz, with the controller (mW) | 38.5 | 30.8 | 23.0 | 45.1 | extracted | spec500 |
| LO duty at the pre-driver outputs, 3 GHz clock (%) | 33.43 to 33.45 | 32.94 to 33.35 | 32.80 to 33.06 | 33.48 to 33.53 | schematic | lostart |
| LO skew over the six phases (ps) | 1.1 | 6.8 | 3.7 | 0.5 | schematic | lostart |
| Pre-driver edges, fall and rise, 10 to 90 % (ps) | 31.5, 31.3 | 46.1, 45.1 | 42.1, 40.5 | 22.9, 22.6 | schematic | lostart |
| LO generator and pre-driver power, 3 GHz clock (mW) | 3.8, 3.5 | 2.8, 2.8 | 2.9, 2.8 | 5.0, 4.4 | schematic | lostart |

The worst product at tt, ss_cold and ff_cold is 3fLO + 3fBB. It comes from the even-order
common-mode ripple on the shared drains, which the 100 ohm load leaves open, and the multipath
model carries no term for it (design notes, What sets 3fLO+3fBB). Terminating the output's
common mode off chip lowered it by 8 dB at tt and 10.4 dB at ss_cold (development runs,
extracted core, 2026-12-20).

In the mismatch run the worst product lies between -47.8 and -39.6 dBc over the samples, the
image between -44.7 and -70.6 dBc and the LO feedthrough between -42.2 and -61.9 dBc. In
samples 1 and 2 the image nearly cancels (-70.6 and -68.4 dBc) and the model misses it by 3.9
and 4.4 dB, so model_agreement is not met in this run and stands in `signoff/pending`. The
other six samples agree within 0.13 to 1.91 dB.

The controller's logic bench ran 45,564 checks with no failure, and its reset test 32,188 with
no unknown output. The flow routed it with no violation, 0.303 ns of setup slack and 0.124 ns of
hold slack at a 1.0 ns clock over the slow and fast corners with a 5 % derate. Its routed
netlist has 23 cells and 262 transistors.

The path array passes DRC in the kit's KLayout deck with no error (density and antenna rules
not run), and LVS matches 108 devices and 40 ports. Its extraction carries 2274 fF of wiring
(`signoff run signoff/pu_core.toml`, same run).

## Device stress

The open drains swing above the supply. The SG13G2 Process Specification states the thin-oxide
MOS to 1.65 V (sections 2.1 and 2.2, whose tables are given for VGS up to 1.65 V) and gives no
separate limit for VDS, so we hold every device voltage to 1.65 V. The transconductors' VDS
exceeds it by 0.1 V at ff_cold with fLO 50 MHz, so device stress is not met. It stands in
`signoff/pending` (device_stress). The same document gives the drain breakdown BVDSS as at least
2.0 V.

| Figure | tt | ss_hot | ss_cold | ff_cold | Against 1.65 V | Source | Run |
|---|---|---|---|---|---|---|---|
| Drain peak to ground, 500 MHz | 1.467 V | 1.324 V | 1.306 V | 1.640 V | inside, 10 mV at ff_cold | extracted | spec500, sign-off run |
| Drain peak to ground, 50 MHz | 1.576 V | 1.375 V | 1.393 V | 1.758 V | over at ff_cold | extracted | spec50, sign-off run |
| Transconductor VDS, 50 MHz | | | | 1.748 V | over | extracted | `make stress`, ff_cold, 2026-12-20 |
| Transconductor VDS, 500 MHz | | | | 1.637 V | inside, 13 mV | extracted | `make stress`, ff_cold, 2026-12-20, before the bias generator's injection floor |

In the 50 MHz ff_cold stress run the other device voltages stay inside: transconductor VGD
1.273 V and VGS 0.791 V, switch VDS 0.663 V and VGS 1.358 V, final inverter 1.36 V (design
notes, Device stress). A bias reference that held gm rather than current constant would lower
the path current at ff_cold and with it the swing.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate from `.noise` at an operating point with one path's switches on. Two paths
conduct at every instant, so the white output density in operation is taken as twice that of
one path. The switching's folding of noise from the LO harmonics is not in the estimate.
Figures from `make noise` (2026-12-20, extracted core, design notes, Noise estimate):

| Corner | Output density at 500 MHz, one path | Estimate, two paths | Gate node at 10 MHz |
|---|---|---|---|
| tt | 9.69 nV/rtHz | -147.3 dBm/Hz | 12.1 nV/rtHz |
| ss_hot | 8.12 nV/rtHz | -148.8 dBm/Hz | 12.5 nV/rtHz |
| ss_cold | 7.08 nV/rtHz | -150.0 dBm/Hz | 11.5 nV/rtHz |
| ff_cold | 10.1 nV/rtHz | -146.9 dBm/Hz | 10.8 nV/rtHz |

Against the wanted tone at tt (+1.28 dBm, spec500) the output floor is about -148.6 dBc/Hz. The
baseband side sets the floor near the carrier, at about -138 dBc/Hz. Both are estimates.

## Settling and bias loop

| Figure | Result | Source | Run |
|---|---|---|---|
| Two consecutive baseband periods, largest in-band difference, 500 MHz | -65.0 dBc | extracted | `make settling`, tt, 2026-12-20 |
| The same at 50 MHz, record from 70 ns | -65.2 dBc | extracted | `make settling`, tt, 2026-12-20 |
| Bias loop gain, unity gain, phase margin at tt | 32.5 dB, 1.33 MHz, 70.4 deg | schematic | `make loop`, 2026-12-20 |
| Bias loop gain and phase margin over tt, ss_hot, ss_cold and ff_cold | 29.6 to 33.2 dB, 70.4 to 73.5 deg | schematic | `make loop`, 2026-12-20 |

## Plots

The output spectrum at fLO 500 MHz and tt, from spec500 in the sign-off run (`make spectrum`
draws it again). The worst product is 3fLO + 3fBB at -50.1 dBc.

![500 MHz output spectrum at tt](spectrum500_tt.png)

The output spectrum at fLO 50 MHz and tt, from spec50 in the sign-off run (`make spectrum50`).
The worst product is 3fLO + 3fBB at -48.0 dBc.

![50 MHz output spectrum at tt](spectrum50_tt.png)

The wanted tone and the worst product against fLO at tt. The line is the model with the ideal
pulse, fBB = fLO/32, fed the tt parameters of the model bench in the sign-off run. The points
are the extracted core: spec50 and spec500 from the sign-off run, spec200 and spec500_bb50
(fBB = 50 MHz) from `make sweep` of 2026-12-20, which ran before the clock monitor and the wider
sinks were added. With the parameters of the run of a216fb1 the model's worst product lay 39 to
41 dB below the transistors', because it carries no drain term, and its wanted tone 0.6 to 1.4 dB
high, because the pulse leaves out the gate kickback. `make sweep-png` draws it from the records of `make sweep`, `make spectrum` and
`make spectrum50`.

![wanted tone and worst product against fLO](sweep_tt.png)

The worst product, image and LO feedthrough of each of the 8 mismatch samples at tt, beside the
model's image fed that sample's fitted gains and skews (mc, sign-off run). `make mismatch-png`
draws it after `make signoff`.

![mismatch samples](mismatch_tt.png)

The model's output with two equal baseband tones at fLO/32 and 3fLO/64 (15.6 and 23.4 MHz), each
at half the single tone's drive, fed the tt parameters of the model bench in the sign-off run
(`make twotone`). The third-order intermodulation products at fLO + 2f1 - f2 and fLO + 2f2 - f1
lie beside the carrier at -49.6 dBc against each tone (-3.59 dBm). They keep the wanted tone's
phase sequence over the six paths, so the paths pass them as they pass the wanted tone. The model carries no drain term, so the
transistors' 3fLO +- 3fBB products are not in this plot.

![two-tone spectrum, model](twotone_tt.png)

The drawn path array (`make layout-png`).

![pu_core layout](pu_core_layout.png)
