# pohx6 design notes

## Blocks

| Block | File | What it is |
|---|---|---|
| bb_combiner | `spice/bb_combiner.spice` | rppd network, DC-coupled. Node Gk = CM + a cos(wBB t + k 60 deg), a = 0.65 of the leg's open-circuit amplitude through 200 ohm (0.13 V). Every node has 1.46 kohm Thevenin resistance and the same CM weight; every leg carries the same load. GR is a CM-only copy for the bias loop. |
| bias_gen | `spice/bias_gen.spice` | Beta-multiplier reference in weak inversion with start-up. A 1:5 replica slice (transconductor and switch held on) closes a one-stage loop whose control node VCTRL drives seven matched PMOS sources into G0..G5 and GR. BIAS_EN low ramps 16 um NMOS sinks on G0..G5 through 175 kohm into a MOS capacitor (the RAMP port), so the gates fall below threshold over 200 ns or more. |
| lo_gen | `spice/lo_gen.spice` | Differential clock receiver, six TSPC flip-flops in a ring with D0 = NOR(P1, P2, P3) (self-correcting, 110000 rotation), dummy NOR and gate loads so every phase is equally loaded. RST is synchronised on the fast clock; the ring runs while RST is high and is preset to 110000 for one clock on the synchronised falling edge. EN is synchronised by two TSPC stages to ENF and never reset. |
| lo_drv | `spice/lo_drv.spice` | Enable latch transparent while its own phase is low, NAND, four tapered inverters (last stage 44/104 um). Output active low, into three slices of the path array and their wires. |
| pu_core | `spice/pu_core.spice`, `layout/pu_core.py` | 18 separate slices. Slice s: MA (32/0.2 um) on Gs to OUTP and MB on G(s+9 mod 18) to OUTN, each through its own 40/0.13 um switch to VSS, both switches driven by the slice's own final inverter from Ls. Drawn, checked and extracted; the benches simulate its extraction. |
| clock_monitor | `spice/clock_monitor.spice` | Equal input inverters on P0..P5; P0's is buffered to CK, the controller's clock. Two missing-edge integrators hold the bias enable low while the clock is stopped at either level, and power up tripped. |
| gates_low | `spice/gates_low.spice` | Flag for the controller: the enable ramp near its top (sinks fully on) and the bias enable low. |
| pohx6_ctrl | `rtl/pohx6_ctrl.sv`, `flow/` | EN and gates_low synchronisers and the drv_en flop, on sg13g2 standard cells through the stock OpenROAD flow; its routed netlist runs at transistor level. |
| pohx6 | `spice/pohx6.spice` | The top: `pohx6_analog` (every analog block, six-path mode tying the core's L and G inputs in threes) and `pohx6_ctrl`. Estimated wire loads outside the core are `cw_*` capacitors. |

## Sizes

A path device is three slices: W*L = 19.2 um2, so by hand calculation the A/B offset sigma stays
near 0.9 mV with the kit's 3.9 mV*um, under the 1.5 mV that the LO-feedthrough budget allows (R7). The switch is
40 um a slice: a 20 um device measured 32 ohm in a development operating-point run at tt,
scaled by hand to 16 ohm a slice, 5.4 ohm a path device, 0.16/gm. L = 0.2 um keeps the slice's output resistance at 3.2 kohm, so the two conducting
path devices load the 50 ohm half-load by 0.8 dB (slice bench).

## LO generator and pre-driver

The LO generator is the TSPC ring described in the block table. With the clock at 6 fLO, each
ring output is high for two clocks in six, and the pre-driver turns it into an active-low pulse
for the final inverters of three slices. The pre-driver's last two stages are 20/36 um and
44/104 um, sized for the 40 um switches, so its edges at ss_hot come close to those at tt
(table below).

The ring closes its NOR feedback within one clock. It holds its pattern at 3 GHz at every
corner, but at 3.9 GHz (the project row `lo_margin`, 30 % over the clock of fLO = 500 MHz) only
at tt and ff_cold; its limit at ss_hot is 3.1 to 3.2 GHz. A structure with no gate in any
full-rate path (a plain shift ring with a half-rate corrector) was planned, reviewed and built
as a first cut, and lost its pattern at the ss corners even at 3 GHz. A third structure, a ring
by three on a half-rate clock with six full-rate retimers, held every loop at 3.9 GHz but not
the retimers, whose delayed clock collapsed at ss above 3.5 GHz. Even a plain shift through the
product's TSPC flop takes about 258 ps at ss_hot, more than the 256 ps clock period at 3.9 GHz.
The three attempts are recorded in `doc/attempts/`, and `lo_margin` stays in `signoff/pending`
with its best figure. The pulse is still a flop output whose duty is trimmed at tt by a skewed
output buffer, so the duty moves with the corners; that item is listed too. A former that
builds each pulse from two rising flop edges was planned, reviewed and tried twice
(`doc/attempts/lo_duty-1.md`, `lo_duty-2.md`). Its start passes one inverting stage more than
its end, which no sizing removes over the corners, and it moved the duty more than the buffer
does, so it was not taken. A third former set a NOR latch from the rising edges of qk and
q(k+2) and aligned its two outputs with cross-coupled inverter chains
(`doc/attempts/lo_duty-3.md`). The latch's crossing is symmetric, but each single-ended output
keeps its own pull-up and pull-down, so the duty at the switch gates moved more over the
corners than with the buffer, for 1 to 2.5 mW more. It was not taken either.

The flop's own output is long by one stage, because its falling edge passes the precharged node
as well. The buffer takes that stage out at tt, and the pre-driver and the core's final inverter
add terms of their own that partly cancel. Duty at each level of the chain (development bench,
lostart fixture at 3 GHz, six phases, 2 ps step, `signoff sim`, 2026-12-20, schematic):

| Corner | Ring output qk (high) | Buffer output Pk (high) | Pre-driver output (low) | Switch gate (high) |
|---|---|---|---|---|
| tt | 34.82 to 34.86 % | 33.82 to 33.84 % | 33.45 to 33.47 % | 33.69 to 33.71 % |
| ss_hot | 35.15 to 35.47 % | 33.50 to 33.90 % | 33.00 to 33.40 % | 33.32 to 33.72 % |
| ss_cold | 35.08 to 35.29 % | 33.47 to 33.73 % | 32.87 to 33.12 % | 33.20 to 33.45 % |
| ff_cold | 34.45 to 34.47 % | 33.79 to 33.84 % | 33.48 to 33.53 % | 33.69 to 33.73 % |

Figures of the LO generator and pre-driver from lostart at 3 GHz (every release phase gives the
same duty, skew and edges; 5 ps step limit) and the 3fLO+3fBB product read from the spectrum
records, from the sign-off run of 9663a9e on a clean clone, 2026-12-20 (schematic LO,
extracted core in the spectrum benches):

| Corner | Start-up | Duty | Skew | Edges fall, rise (10 to 90 %) | lo_gen, lo_drv power | 3fLO+3fBB at 500 MHz, 50 MHz |
|---|---|---|---|---|---|---|
| tt | 3 cycles | 33.45 to 33.47 % | 1.1 ps | 31.5, 31.3 ps | 3.8, 3.5 mW | -50.2, -47.9 dBc |
| ss_hot | 6 cycles | 32.97 to 33.38 % | 6.8 ps | 46.2, 45.1 ps | 2.8, 2.8 mW | -55.0, -54.4 dBc |
| ss_cold | 6 cycles | 32.84 to 33.10 % | 3.7 ps | 42.1, 40.6 ps | 2.9, 2.8 mW | -43.7, -41.9 dBc |
| ff_cold | 3 cycles | 33.50 to 33.54 % | 0.6 ps | 22.8, 22.5 ps | 5.0, 4.4 mW | -47.6, -45.0 dBc |

3fLO+3fBB is the worst product at tt, ss_cold and ff_cold, and the duty does not set it. At
ss_cold, spec500 runs with the buffer's first PMOS at 1.95 and 1.6 um (duty 33.4 and 34.2 %)
gave -44.1 and -44.9 dBc against -43.7 dBc (`signoff sim`, extracted core, 2026-12-20), and the
product is as high at 50 MHz, where a few picoseconds of duty error weigh ten times less. With
the bench's load at 50 ohm instead of 100 ohm, which halves the differential swing but leaves
the common mode open, it was -42.8 dBc. It is third order in the baseband drive, falling to -55.7 dBc when the drive is halved
(both development runs of spec500 at ss_cold, extracted core, 2026-12-20). It comes from the
drains' open common mode (section What sets 3fLO+3fBB).

The pre-driver's edges now span 23 to 46 ps over the corners (39 and 56 ps at tt and ss_hot
before the resize); with the same sizes their spread follows the transistors' speed, which a
fixed chain cannot remove.

## Bias generator

The beta multiplier's pair runs in weak inversion (32/2 um against 256/2 um, equal 8 um
fingers, ratio 8), so the reference current goes as n kT/q ln 8 / R and rises with
temperature. That is what the short-channel path device needs to hold its gm, where a pair in
strong inversion (1/(mu R^2)) starved the cold corner. The rppd resistor is 37.5 um long
(9.7 kohm), set so the tt supply power stays under 40 mW with the extracted core. The replica
loop copies the reference into the 1:5 replica slice and injects matched currents into the six
gate nodes and GR. Every one of those seven nodes also sinks a fixed 2.5 reference currents
(160/4 um from the reference's gate, long for matching), so the injection never runs near zero
current; that keeps the loop's gain at the fast crossings (see Crossed corners). The injection
devices are 60/2.2 um, so they stay saturated over the floor at ss, 1.08 V and 85 C with bcs
resistors. Figures from the bias bench and `make loop` (`signoff sim`, 2026-12-20,
schematic):

| Corner | Path current a slice device | Gate DC | Start-up | Overshoot | Loop gain | Unity gain | Phase margin |
|---|---|---|---|---|---|---|---|
| tt | 2.03 mA | 0.669 V | 0.95 us | 1.76 % | 32.5 dB | 1.33 MHz | 70.4 deg |
| ss_hot | 1.87 mA | 0.719 V | 1.18 us | 0.89 % | 29.6 dB | 1.00 MHz | 73.5 deg |
| ss_cold | 1.21 mA | 0.663 V | 0.97 us | 1.60 % | 33.2 dB | 1.24 MHz | 71.0 deg |
| ff_cold | 2.08 mA | 0.623 V | 1.00 us | 1.62 % | 32.9 dB | 1.45 MHz | 71.0 deg |

The floor's sinks put 4480 um2 of gate on the reference's gate node, which slows the
reference's start-up from 0.55 to 0.74 us to 0.95 to 1.18 us; the bias_startup row allows 2 us.
The loop gain is measured by Tian's double injection at VCTRL (`measure/loop_gain.py`), with the
loop's real loads: the combiner through its 200 ohm legs, the path array with every switch on,
and the wire capacitors. The dominant pole is the seven injection gates.

## Path array layout

`layout/pu_core.py` draws the array with the kit's nmos and pmos PCells: one row of 18 slice
columns at a 6 um pitch with a shorted dummy column at each end. A column holds, from the
bottom, MB, SB, the final inverter's NMOS and PMOS (in a continuous n-well with an n-tap strip),
SA and MA. LO, switch-gate and drain risers run on Metal3 tracks inside each column, each LO and
switch-gate wire between two VSS tracks; the rails, the OUTP and OUTN buses and the 18 gate
tracks run across on Metal4, with a VSS shield between every two gate tracks. The block is
120.0 x 65.4 um (0.0078 mm2).

The slices sit in the order 0 1 2 3 4 5 9 11 8 7 10 6 16 17 12 13 14 15, so the three
slices of each six-path-mode path (s, s+6, s+12) share a centroid as nearly as 18 places in a
row allow: the script prints an offset of -1.0 um in x for paths 0, 1 and 5, +1.0 um for paths
2, 3 and 4 (a sixth of the pitch), and 0 in y for every path.

`signoff run signoff/pu_core.toml` (2026-12-20) gives no DRC error in the kit's KLayout deck
(density and antenna rules not run), an LVS match of 108 devices and 40 ports (the dummies are
dropped), and 2274 fF of extracted wiring: 12.1 fF on each LO input, 17.1 fF on each switch-gate
net, 64.4 to 64.7 fF on each gate track, 133.2 fF on OUTP and 135.4 fF on OUTN.

Magic's extraction has a device for every finger. `tools/merge_fingers.py` merges the fingers of
each device back into one multi-finger device (summed width, finger count and junction areas),
drops the shorted dummies and keeps every capacitor; signoff matches the result to the
schematic and the whole-chip benches simulate it. Note that the kit's model card scales a
device's outer fringe capacitance by 1/ng, so the merged core carries about 958 fF less
gate-to-diffusion fringe than the 600 separate fingers would, as the schematic's multi-finger
devices do. In a spec500 run at tt with the first bias (`signoff sim`, 2026-12-20) the merged core gave +1.08 dBm and 34.6 mW
against +1.00 dBm and 35.1 mW for the separate fingers, in 9.4 against 14.2 CPU minutes.

`core_skew` drives the extracted core in six-path mode from six lo_drv pre-drivers, fed by one
clock through 50 ohm with 30 ps edges, and reads the 18 switch-gate nets at half supply. With a
C-only extraction each slice's two switch gates are one net, so the 36 gates are read on 18
nodes, and the gates sit at the first bias's tt DC (0.657 V) at every corner. In the sign-off run
(2026-12-20) the spread of arrival is 0.025, 0.039, 0.038 and 0.016 ps at tt, ss_hot, ss_cold
and ff_cold against the 2 ps row, for a pre-driver-to-gate delay of 256, 380, 376 and 184 ps.
The planted fault, one slice's switch-gate wire drawn over the whole array height (+14 fF),
gives 2.11, 3.30, 2.99 and 1.35 ps and so fails the row at three corners.

## Device stress

The open drains swing above the supply. `make stress` runs the spectrum benches with the path
array's internal nodes saved and prints the largest magnitude of each voltage over the recorded
baseband period, across the 18 slices. The table comes from `signoff sim` runs of 2026-12-20 on
the schematic core with a 34.5 um bias resistor (8 % more path current than the final 37.5 um)
and the first pre-driver; the two rows marked "final" were run again on the extracted core with
the design before the injection floor of the bias generator, and the last row with the floor's
first cut (80/2 um sinks; with the final 160/4 um sinks the path current at ff_cold is 2.08
against 2.09 mA a slice device):

| fLO, corner | MA/MB VDS | MA/MB VGD | MA/MB VGS | SA/SB VDS | SA/SB VGS | Inverter VDS, VGS |
|---|---|---|---|---|---|---|
| 500 MHz, tt | 1.451 V | 0.931 V | 0.915 V | 0.782 V | 1.250 V | 1.25 V |
| 500 MHz, ss_hot | 1.291 V | 0.728 V | 0.888 V | 0.773 V | 1.128 V | 1.13 V |
| 500 MHz, ss_cold | 1.278 V | 0.755 V | 0.883 V | 0.680 V | 1.139 V | 1.15 V |
| 500 MHz, ff_cold | 1.624 V | 1.141 V | 0.880 V | 0.747 V | 1.372 V | 1.37 V |
| 500 MHz, ff_cold, final | 1.637 V | 1.156 V | 0.796 V | 0.651 V | 1.360 V | 1.37 V |
| 50 MHz, tt | 1.594 V | 1.076 V | 0.959 V | 0.798 V | 1.251 V | 1.25 V |
| 50 MHz, ss_hot | 1.386 V | 0.828 V | 0.906 V | 0.813 V | 1.129 V | 1.13 V |
| 50 MHz, ss_cold | 1.423 V | 0.898 V | 0.911 V | 0.690 V | 1.141 V | 1.15 V |
| 50 MHz, ff_cold | 1.778 V | 1.296 V | 0.932 V | 0.766 V | 1.372 V | 1.37 V |
| 50 MHz, ff_cold, final | 1.774 V | 1.301 V | 0.825 V | 0.674 V | 1.358 V | 1.37 V |
| 50 MHz, ff_cold, injection floor (80/2 um sinks) | 1.754 V | 1.279 V | 0.801 V | 0.665 V | 1.358 V | 1.36 V |
| 50 MHz, ff_cold, present design, recorded from 70 ns | 1.748 V | 1.273 V | 0.791 V | 0.663 V | 1.358 V | 1.36 V |

The SG13G2 Process Specification (section 1, General Information) gives the thin-oxide MOS a
1.2 V nominal supply; its tables in sections 2.1 (NMOS) and 2.2 (PMOS) are stated for VGS up
to 1.65 V at 125 C, and the drain breakdown BVDSS of the 0.13 um NMOS is at least 2.0 V. It
states no separate operating limit for VDS, so we hold every voltage to 1.65 V. The
transconductors' VDS at ff_cold and fLO 50 MHz, 1.748 V in the present design (`make stress` at
ff_cold with the 70 ns start of the 50 MHz benches, extracted core, 2026-12-20), lies above
1.65 V (below BVDSS); at 500 MHz, ff_cold it is 1.637 V, 13 mV inside. Every other figure is
inside. The excess is listed
in `signoff/pending` (device_stress). A reference that held gm rather than current constant would
cut the path current at ff_cold, where 1.25 mA gives the tt gm.

## Crossed corners

Each block's shortest bench was run once, outside CI, at four crossings (`make crossed`,
`signoff sim`, 2026-12-20, schematic): ss at 1.32 V and -40 C with wcs resistors and
capacitors; ff at 1.08 V and 85 C with bcs; ss at 1.08 V and 85 C with bcs; ff at 1.32 V and
-40 C with wcs. Bias generator, loop, combiner and LO start-up (RST released at half a period,
3 GHz clock):

| Crossing | Bias start-up | Overshoot | Path current | Gate DC | VCTRL | Loop gain, unity, margin | Combiner image | LO cycles, duty, skew |
|---|---|---|---|---|---|---|---|---|
| ss 1.32 V -40 C wcs | 1.03 us | 3.49 % | 1.49 mA | 0.679 V | 0.636 V | 36.9 dB, 1.64 MHz, 66.5 deg | -65.0 dBc | 3, 33.47 to 33.50 %, 1.3 ps |
| ff 1.08 V 85 C bcs | 0.87 us | 0.75 % | 2.61 mA | 0.680 V | 0.475 V | 21.9 dB, 1.03 MHz, 77.0 deg | -66.2 dBc | 3, 33.42 to 33.46 %, 1.0 ps |
| ss 1.08 V 85 C bcs | 1.21 us | 0 % | 2.21 mA | 0.761 V | 0.279 V | 18.0 dB, 0.66 MHz, 85.4 deg | -66.3 dBc | 6, 33.00 to 33.40 %, 6.6 ps |
| ff 1.32 V -40 C wcs | 1.18 us | 1.50 % | 1.73 mA | 0.593 V | 0.822 V | 32.6 dB, 1.33 MHz, 70.8 deg | -65.0 dBc | 3, 33.48 to 33.53 %, 0.6 ps |

Every row holds at every crossing. The first run of these crossings found the bias loop's gain
at 4.4 dB (ff 1.08 V 85 C bcs) and below 0 dB at every frequency (ff 1.32 V -40 C wcs): there
the gate DC lay close to the 0.6 V baseband common mode, so the injection current was near
zero, VCTRL sat near VDD - |Vtp| (0.967 V at 1.32 V) and the amplifier's input device XMA1 was
in triode. The injection floor (Bias generator) mends it: the loop gain is now 18.0 dB or more
at every crossing and 29.6 dB or more at every locked corner. The bias and loop figures above
are from runs after that change (`make crossed`, bias and loop benches, `signoff sim`,
2026-12-20); the combiner and LO columns are from the first run, whose benches do not contain
the bias generator.

The slice bench (path array level chain, fed its gate DC as a parameter; the bias of the
34.5 um resistor, run of the same date) at each crossing's own bias gate DC gave chain levels of
-0.60, -0.30, -1.55 and +0.42 dBm and slice gm of 10.1, 10.2, 8.8 and 11.6 mS, in the order of
the table.

## Spectrum benches

The spectrum benches start in their running state. The operating point is taken with paths 0
and 1 conducting (their pre-driver outputs held low by `.ic`) and the baseband at 60 deg, where
those two paths draw no differential current, so the chokes start with their running current.
RST pulses for 1 ns at the start, and the record is one baseband period from 50 ns (70 ns at 50 MHz), on a 1 ps
grid (5 ps at 50 MHz) from `linearize`. The choke's differential mode (1 uH into the 50 ohm
half-load, 20 ns) sets the settling.

The ring's preset at the start opens every switch for about three clocks while the chokes
carry their running current, so the drains ring to about 3.6 V at tt in the first 10 ns (a development
run of the enable bench, 2026-12-21). This lies inside the settling time and outside every record,
drain_peak_v and the stress figures included. The spec500 deck runs the controller's netlist
(`benches/dut_ctrl.inc`); the others run `pohx6_analog` with its enables on EN
(`benches/dut_held.inc`). Both hold the clock-loss integrators at 0 V for the operating point.

Settling was shown with `make settling` (two consecutive periods, tt, extracted core,
`signoff sim`, 2026-12-20): the periods differ by at most -65.0 dBc at 500 MHz and -65.2 dBc at
50 MHz, relative to the wanted tone, over bins 0 to 144. The 50 MHz benches record from 70 ns.
From 50 ns, as before, the 50 MHz periods differed by -57.2 dBc, all of it in bins 0 to 5 (the
chokes' start error decaying with 22 ns), while the worst product agreed to 0.001 dB (Design
failures, "50 MHz record not settled at 50 ns on the extracted core"). On the schematic core of
2026-12-19 they had differed by -60.2 dBc from 50 ns.

## Level chain

The slice bench (`make slice`) runs one slice with its final inverter, its gates fed through
the combiner node as one of the three slices that share it (3 x 1.46 kohm), its drains held at
the supply. Figures are from the schematic at tt, gate DC 0.657 V (the first bias's tt value),
a = 0.13 V, run `make slice` on 2026-12-19. The present bias gives 0.671 V and 8 % more current.

| Step | 500 MHz | 50 MHz |
|---|---|---|
| slice gm with its switch | 9.79 mS | 9.79 mS |
| ideal tone a slice, 0.551 gm a | 0.702 mA | 0.702 mA |
| LO edges, against ideal | -0.13 dB | -0.03 dB |
| gate kickback through the combiner node | -2.89 dB | -0.24 dB |
| output resistance of two path devices (3.2 kohm a slice) against 50 ohm | -0.78 dB | -0.78 dB |
| chain, 18 slices into 100 ohm | -0.80 dBm | +1.95 dBm |
| whole IP, sign-off run of 2026-12-19, spec500 and spec50 at tt (schematic, first bias) | +0.29 dBm | +1.68 dBm |

Kickback is the main loss at 500 MHz. It scales with the node resistance and with fLO, so it
is small at 50 MHz. The chain is 1.1 dB pessimistic at 500 MHz. The slice bench draws each
slice's kickback alone through 4.38 kohm; in the array six gates on a node switch at two
instants through 1.46 kohm and the node's wire, which the single-slice bench does not reproduce.

## Controller

The controller `pohx6_ctrl` (`rtl/pohx6_ctrl.sv`) sequences EN and RST. It is synthesised and
routed by the kit's stock OpenROAD flow (`make ctrl`, `measure/flow.py` with `flow/`), and its
routed netlist is written as a SPICE subcircuit on the kit's sg13g2 standard cells
(`tools/ctrl_spice.py`), 23 cells and 262 transistors.

| Register | Clocked by | Reset by RST | What it does |
|---|---|---|---|
| en_meta, en_sync | CK | no | EN synchroniser; en_sync is bias_en |
| flag_meta, flag_mid, flag_sync | CK | cleared | gates_low synchroniser, held clear while en_sync is high |
| drv_en | CK | set | next value 1 if en_sync, else 0 once flag_sync, else held |

- EN falls: bias_en falls two clocks later and bias_gen ramps the gates down. When the ramp is
  near its top, gates_low rises. Three clocks later drv_en falls, lo_gen resynchronises it on
  the fast clock, and each pre-driver stops after a whole pulse. The chokes' current has
  ramped down with the gates before any switch stays open (R6).
- EN rises: bias_en rises two clocks later and drv_en three clocks later. The bias starts
  within the bias_startup row's 2 us.
- RST sets drv_en at once and clears the flag synchroniser, so a reset during the EN-off ramp
  never opens every switch early (C1). RST never clears the EN synchroniser, so it never gates
  the bias. With EN high through a reset and the gates still low (power-up), EN is through its
  two flops before the flag is through its three, so drv_en stays high and LO start-up is not
  delayed (F3, R4).
- The flag synchroniser is held clear while en_sync is high. A flag left over from before the
  bias started therefore never ends the next EN-off sequence early (review K3).

Its clock CK is P0 through `clock_monitor`, which puts an equal small inverter on each of P0 to
P5, so the ring stays equally loaded. The EN synchroniser's flops have no reset, so bias_en is
unknown until two clocks have passed with EN defined. In the IP the ring runs while RST is high,
so this is always the case after a reset. The Icarus reset test holds RST for two clock edges
before it checks outputs.

Where EN is high for a whole run (spec50, spec1g, mc, and the make targets built on the
spectrum include), the controller's outputs equal EN, so those benches run `pohx6_analog` with
drv_en and bias_en tied to the EN pin (`benches/dut_held.inc`). spec500, lostart, lostart39,
ringrec and the enable bench run the gate-level netlist (`benches/dut_ctrl.inc`,
`benches/lo_fixture.inc`). In lostart the fixture's gates are at VSS, so gates_low is tied high
there, the reset case of F3.

## Clock-loss detector and gates_low

`clock_monitor` holds the bias off while the clock is stopped, so a ring that is not clocked
never leaves the paths at full bias (C2). Two integrators (`stuck_low`, `stuck_high`) are
charged by a 0.15/20 um PMOS into a MOS capacitor to VDD, one cleared while CK is high and the
other while CK is low. The bias enable passes only while both are below the NOR's threshold, so
a clock stopped at either level trips it. Because the capacitors sit to VDD, both integrators
power up charged, and a power-up with no clock never enables the bias (review K2). A
stopped clock leaves the pre-drivers enabled and the ring held on its keepers, so the bias ramps
down through bias_gen's own enable ramp while two paths still conduct.

`gates_low` is taken from bias_gen's enable ramp. A skewed inverter (4 um PMOS against a
0.15/10 um NMOS) switches at 58 to 72 % of VDD over the corners, where the sinks are fully on,
and a NOR with the bias enable clears the flag at once when the bias is enabled again. The
sinks were widened from 4 to 16 um and the ramp's resistor lengthened to 175 kohm, so the gates
settle at 0.03 to 0.06 V and the baseband peak on top of them leaves at most 0.06 mA a side
(review K4, whose spike is 0.55 V/mA at 50 MHz and 1.3 to 1.4 V/mA at 500 MHz at tt).

Bias bench figures (`signoff sim signoff/pohx6.toml bias`, schematic, 2026-12-21):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gates_low after EN falls | 978 ns | 954 ns | 616 ns | 985 ns |
| ramp at that instant | 70.6 % | 68.4 % | 58.5 % | 72.2 % |
| highest gate peak then (gate + 0.13 V) | 0.177 V | 0.213 V | 0.238 V | 0.161 V |
| path current a side at that peak | 0.020 mA | 0.058 mA | 0.001 mA | 0.005 mA |
| gates_low falls after the bias is enabled | 0.20 ns | 0.27 ns | 0.27 ns | 0.16 ns |
| detector trip, clock stopped low / high | 643 / 637 ns | 1037 / 1037 ns | 703 / 703 ns | 406 / 397 ns |
| detector release after a restart | 0.55 / 0.48 ns | 0.90 / 0.75 ns | 0.90 / 0.75 ns | 0.38 / 0.33 ns |
| highest gate in a 10 us stop | 0.042 V | 0.098 V | 0.044 V | 0.027 V |
| gate overshoot on EN rising / restart | 0.59 / 0.58 % | 0.56 / 0.50 % | 1.89 / 1.86 % | 0.98 / 0.96 % |
| gate before the clock starts, power-up | 0.040 V | 0.061 V | 0.039 V | 0.028 V |

The gate DC overshoots by 0.5 to 1.9 % when the bias starts, which is the bias loop's own
settling (bias_stability holds it to 10 %). The rows gates_low_current, clock_loss_trip,
clock_loss_release, gate_restart_overshoot and bias_off_without_clock hold these figures at
every corner.

## Enable bench

The enable bench (`measure/enable_bench.py`, a command bench at every corner) runs the whole IP
with the controller's gate-level netlist in short windows, one event each. A window starts from
`.ic` on every bias_gen node, the gates, the enable ramp and the detector's integrators, taken
from a clockless run of the bias circuit (`benches/enable_state.inc`) at the instant the event
needs, and on the controller's registers (both latches of each flop), the ring, the
synchronisers and the pre-driver latches. Every `.ic` node is read back at t = 0 and the bench
fails on a miss. The windows are kept short because a whole-IP window at 50 MHz costs about 1.5
CPU s a nanosecond.

| Window | fLO | Start | Event | Length |
|---|---|---|---|---|
| running | 50 MHz | running | none: the reference peak | 30 ns |
| en_off_50m | 50 MHz | gates_low passed, flags set, drv_en high | drv_en falls at the first P0 edge; RST at 19 ns restarts the drivers | 34 ns |
| en_off_500m | 500 MHz | the same | drv_en falls | 8 ns |
| en_on | 50 MHz | off: gates low, drv_en low | drv_en rises | 22 ns |
| rst_ramp | 50 MHz | half-way down the EN-off ramp | RST pulses at 1 and 5 ns; drv_en must stay high | 16 ns |
| clock_restart | 50 MHz | 10 us clock stop, detector tripped | clock starts at 2 ns | 15 ns |
| late_clock | 50 MHz | power-up with no clock, ring 111000, en_sync high | clock starts at 2 ns | 15 ns |
| rst_peak | 50 MHz | running, fBB = fLO/320, I at its peak | RST from 1 to 4 ns, then the one-clock preset | 20 ns |

The row enable_drain_peak holds every window's drain peak to at most 50 mV over the running
window's. That reference starts from the same `.ic` as the others and is 27 mV higher than
spec50's drain_peak_v at tt (1.604 against 1.577 V), so each corner's highest window is also
given against spec50's running peak. The row enable_whole_pulses holds the shortest pulse at
the core's six LO inputs in the EN-off and EN-on windows to at least 0.9 of a third of the LO
period.

Drain peaks of the sign-off run of 3943967 (extracted core, controller at transistor level):

| Corner | Running window | Highest event window (rst_peak) | Other windows | spec50 drain_peak_v | rst_peak over spec50 |
|---|---|---|---|---|---|
| tt | 1.604 V | 1.598 V | 1.209 to 1.253 V | 1.576 V | +22 mV |
| ss_hot | 1.407 V | 1.407 V | 1.090 to 1.182 V | 1.375 V | +32 mV |
| ss_cold | 1.428 V | 1.428 V | 1.083 to 1.322 V | 1.393 V | +35 mV |
| ff_cold | 1.796 V | 1.791 V | 1.329 to 1.370 V | 1.758 V | +33 mV |

Against spec50's own peak too, every window stays within the 50 mV that R6 allows, though with
less margin. The rst_peak window is a running state with a ring preset in it, so its peak is
the running swing of that window rather than a kick.

At 500 MHz and tt the last pulse of phase 5 before the drivers stop is 0.914 of its width: it
starts 67 ps late. The likely cause, not traced in a run, is that lo_gen changes ENF half a
fast clock (167 ps at 3 GHz) away from the ring's edges, which leaves the pre-driver's enable
latch little time before its phase rises. The pulse is still whole and full-swing, and the
gates are at their off level by then. At the other corners the shortest pulse is 0.98 to 1.00
(development runs, 2026-12-21).

## Model

The multipath model (`model/multipath.py`) gives each of the twelve path devices a drain
current equal to its transconductor's power series in its own gate voltage (with its DC
offset), times its path's switching function, times its gain. Path k's gate carries
Re(a e^{j(wBB t + k 60 deg)}) times its node's gain and its own phase error. Its switching
function is a 1/3-duty pulse with linear edges, delayed by k T/6 and by its own turn-on and
turn-off errors. The model sums every product k fLO + m fBB up to the 17th LO harmonic in
the frequency domain, takes i_P - i_N and multiplies it by the bench load's differential
half-circuit impedance (choke, its parallel resistance at Q = 20, pads, half the 100 ohm load
and the conducting devices' output resistance). A measured switching series (the LO harmonics
of one device's current, each a power series in its gate voltage) can replace the product of
pulse and series. The model uses numpy only; nothing in it needs scipy.

Every parameter comes from a bench that the same command runs at the same corner:

| Parameter | Bench | Code |
|---|---|---|
| Power series to 7th order over the gate DC +-0.2 V, output resistance | slice transfer: one slice, switch on, gate swept through 4.38 kohm, gate DC read from the bias generator (`benches/series.inc`) | `measure/series.py` |
| Gate swing a | combiner AC, positive sequence of the six nodes | `measure/combiner_model.py` |
| Common duty and edge times | lostart at 3 GHz, release at half a period | `measure/model_bench.py` |
| Switching series | paths 0 and 3 on their two shared gate nodes, real combiner, bias and pre-drivers, drains at the supply, four DC gate drives (`benches/switching.inc`) | `measure/switching.py` |
| Per-device gains, phases, offsets; per-path skews | the mismatch transient (window fit) | `measure/window_fit.py` |

Three command benches run the model in the sign-off. `model` prints its spectrum figures at
500 and 50 MHz at every corner, with the pulse and, at 500 MHz, with the switching series.
`combmodel` feeds it the combiner bench's six node gains with nominal paths, so the planted
combiner fault moves the model's image (only this bench takes node gains, F4). `mc` feeds it
each mismatch sample's fitted devices and skews. The project row `model_wanted_500m` holds the
model's wanted tone (switching series, 500 MHz) to the specification's -4 dBm at every corner,
so the model bench runs in the sign-off: +1.54, -0.09, -0.09 and +2.91 dBm at tt, ss_hot,
ss_cold and ff_cold, against +1.28, -0.90, -0.54 and +2.69 dBm from spec500 (`signoff sim`,
2026-12-20). The slice series at tt gives 30.5 mS and
6.07 mA for a path device at a 0.669 V gate DC and 537 ohm on each side, with a fit residual
of 4 nA (`signoff sim`, 2026-12-20, extracted core).

## Mismatch fit and the agreement row

`mc` rebuilds each side's pin current from the bench's choke current, the choke's parallel
resistance, the 100 ohm load and the pad, and finds every edge of the six LO inputs of the
core. The edges give each path's turn-on and turn-off skew (mean removed) and the common duty
and edge times. In each 1/6-period window the middle half, between the measured edges, is
averaged for every LO cycle of the baseband period. Those 32 averages are fitted against the
baseband phase (DC, the fundamental and harmonics 2 to 4), which gives the pair sum of the two
paths conducting in that window and its DC. The six pair sums have rank 5: a gain pattern
that turns 120 deg from path to path, which makes neither image nor LO feedthrough, is
invisible, so the fit takes the minimum-norm solution (F5). The gains are fitted only from
window middles and the skews only from the LO edges, so skew is not counted twice (C5). The
combiner is nominal in this run, and the common duty and edges are the mean over the six
paths of the same record, so no systematic term enters twice (F4). We take those common terms
from the record itself rather than from a lostart run, which would add about a CPU minute a
sample.

Mismatch run at tt, 8 fixed seeds (`signoff sim signoff/pohx6.toml mc --corner tt --samples 8`,
2026-12-20, extracted core, the other blocks schematic); model_err_db is the distance between
the model's image and the transistors', with its sign in brackets:

| Sample | Image, transistors | Image, model | model_err_db | LO feedthrough, transistors, model | Fitted gain, phase, offset sigma | Skew sigma |
|---|---|---|---|---|---|---|
| 1 | -56.14 dBc | -55.93 dBc | 0.21 (+0.21) | -45.73, -46.46 dBc | 0.62 %, 0.13 deg, 1.58 mV | 2.24 ps |
| 2 | -48.00 dBc | -46.39 dBc | 1.62 (+1.62) | -46.67, -47.69 dBc | 0.59 %, 0.12 deg, 1.46 mV | 2.59 ps |
| 3 | -41.95 dBc | -41.41 dBc | 0.54 (+0.54) | -53.47, -54.34 dBc | 0.58 %, 0.17 deg, 1.06 mV | 3.58 ps |
| 4 | -45.79 dBc | -45.49 dBc | 0.30 (+0.30) | -40.63, -41.51 dBc | 0.36 %, 0.14 deg, 1.38 mV | 3.33 ps |
| 5 | -47.35 dBc | -46.85 dBc | 0.50 (+0.50) | -42.41, -43.34 dBc | 0.55 %, 0.17 deg, 1.46 mV | 3.54 ps |
| 6 | -50.52 dBc | -48.68 dBc | 1.84 (+1.84) | -48.99, -50.05 dBc | 0.43 %, 0.21 deg, 1.13 mV | 3.27 ps |
| 7 | -47.29 dBc | -48.61 dBc | 1.33 (-1.33) | -50.15, -50.84 dBc | 0.57 %, 0.12 deg, 1.25 mV | 3.04 ps |
| 8 | -46.54 dBc | -46.03 dBc | 0.52 (+0.52) | -43.40, -44.17 dBc | 0.76 %, 0.20 deg, 1.54 mV | 3.07 ps |

`model_agreement` is met in every sample, worst 1.84 dB (sample 6), with little margin. The
model reads LO feedthrough 0.7 to 1.1 dB low, because the offsets are turned into gate volts
through the slice bench's slope, not the lower gm seen at the pins.

Two development runs of the same transient (nominal, no mismatch, 2026-12-20) tested the fit
on transistors. Slice 0's MA widened by 2 % (a third of path 0's side-P device) raised that
device's current by 0.29 % rather than 0.58 %, because its own larger kickback eats about
half, and it moved device B of path 3 (on the same gate node) by 0.14 % and the neighbours by
0.04 to 0.1 %. Zero-volt ammeters in all 36 drains showed this, and the minimum-norm split of
the ammeters' pair sums gives the 5/6 and 1/6 pattern (0.231 % on path 0), which the fit
matches to about 0.006 % of a device phasor. So the fit returns what the pins show, and a
one-slice width change is not a lone device change. A 10 fF load on L2 alone moved path 2's
skews by 0.51 and 0.44 ps and still moved the fitted gains of paths 1 and 4 by about 0.06 %,
so about 0.1 % of gain per ps of skew reaches the window middles through the kickback's 1 ns
recovery. The skews are taken at the LO inputs; the instants at which the device currents
cross half their on-level differ from them by up to 0.55 ps.

The controller's change put clock_monitor and gates_low into the netlist of the mismatch run,
so every device now draws a different sample from the same seeds. In the sign-off run of
3943967 (2026-12-21) two samples sit near the image's cancellation, and the row is missed:

| Sample | Transistor image | Model image | Error | Model image, skews set to zero |
|---|---|---|---|---|
| 1 | -70.63 dBc | -66.77 dBc | 3.86 dB | -63.98 dBc |
| 2 | -68.40 dBc | -64.03 dBc | 4.36 dB | -53.27 dBc |
| 3 | -47.78 dBc | -45.88 dBc | 1.90 dB | -59.24 dBc |
| 4 | -52.83 dBc | -51.40 dBc | 1.43 dB | -66.33 dBc |
| 5 | -47.91 dBc | -47.78 dBc | 0.13 dB | -64.03 dBc |
| 6 | -49.77 dBc | -49.25 dBc | 0.52 dB | -55.31 dBc |
| 7 | -44.72 dBc | -44.03 dBc | 0.69 dB | -57.08 dBc |
| 8 | -45.23 dBc | -46.10 dBc | 0.88 dB | -47.31 dBc |

The last column is the same fit fed to the model with its skews set to zero (offline, from the
run's records). The LO skews set most of each sample's image, and in samples 1 and 2 the skew
and gain images nearly cancel. The model's error phasor there is about -72 to -76 dBc, which
is small against a -45 dBc image but not against a -70 dBc one. The earlier draws (run of
a216fb1) gave images of -41.9 to -56.1 dBc and met the row. The row stands in
`signoff/pending`. The leading candidate for the missing -72 dBc is each slice's own final
inverter, whose mismatch moves the switch-gate edges by a few tenths of a ps that the skews
taken at the LO inputs do not see; it has not been tested yet.

## What sets 3fLO+3fBB

3fLO+3fBB, the worst product at tt, ss_cold and ff_cold, comes from the voltage on the shared
drains, not from any path device switching on its own. The six devices on each side draw an
even-order common-mode current, mostly at 2fLO +- 2fBB (and 4fLO -+ 2fBB and 6fLO), which adds
over the six paths. The 100 ohm load carries no common-mode current, so the drains' common
mode sees only the pads, the chokes and their parallel resistance: 11 to 13 mV of ripple at
2fLO at 500 MHz, 31 mV at 50 MHz, 52 mV at 6fLO. That ripple, with the differential swing,
acts back on the conducting devices. The result is third order (ripple as v squared, device
as v) and lands on 3 = 0 x 6 + 3, so it adds over the paths too. At 50 MHz the chokes leave
more ripple, which offsets the lower frequency, so the product is as high there.

Targeted runs (development decks, `signoff sim`, 2026-12-20, tt and 500 MHz unless stated,
extracted core unless stated). Quasi-static runs hold the baseband at DC at a set of phases
and record one LO period each, read in two dimensions (LO harmonic against baseband phase):

| Run | Set-up | 3fLO+3fBB (3fLO-3fBB) |
|---|---|---|
| spec500, spec50, spec500 at ss_cold | reference, sign-off run | -50.2, -47.9, -43.7 dBc |
| whole IP, quasi-static | 6 baseband phases, bench load | -48.6 (-51.8) dBc |
| whole IP, quasi-static | drains held at the supply | -66.7 (-72.6) dBc |
| whole IP, quasi-static | load midpoint to VDD by 100 pF (common mode 25 ohm) | -56.5 (-59.7) dBc; 2fLO ripple 13.2 to 4.5 mV |
| one gate-node pair | paths 0 and 3 on their nodes, real combiner, bias and pre-drivers, drains at the supply | -77.5 dBc |
| six paths | pre-drivers from ideal 1/3 pulses, drains at the supply | -69.0 (-67.3) dBc |
| six paths | the same with the bench load (schematic core: -48.9) | -49.0 (-52.8) dBc |
| six paths, bench load | gates held by 1 ohm (gate ripple 84 to 5 mV peak to peak) | -50.8 (-59.1) dBc |
| six paths | drains driven with only the recorded common-mode ripple | -54.1 (-60.4) dBc |
| six paths | drains driven with the recorded differential swing only | -60.6 (-65.5) dBc |
| six paths | drains driven with the whole IP's drain voltages | -48.4 (-51.5) dBc |
| six paths, 50 MHz | bench load; drains at the supply | -47.7 (-51.5); -69.1 dBc |
| six paths, ss_cold | bench load; drains at the supply | -42.9 (-48.7); -67.5 dBc |
| six paths, 1 pF more on each gate node | bench load | -48.9 (-56.9) dBc |
| six paths, switch above the transconductor | bench load, schematic copy of the core | -49.2 (-56.6) dBc |

So neither the LO generator nor the duty sets it (ideal pulses into the real pre-drivers
reproduce it), nor each device's own switching (gate kickback, turn-on instant, source node:
-69 to -77.5 dBc with the drains at the supply), nor the gate-node ripple (gates held by 1 ohm:
-50.8 dBc), nor the step limit (11 ps gave the same). Of the drain action, about two thirds of
the common-mode part couples through Cgd onto every gate node (0.13 to 0.145 of the drain
ripple, in phase), and the product of common mode and differential swing acts on the devices
directly and is the largest part at tt. That share is not settled at ss_cold: there a 50 ohm
bench load, which halves the differential swing, left the product at -42.8 dBc against -43.7,
where a dominant cross term would have lowered it, so at ss_cold the common-mode ripple alone
may carry most of it (not run). The devices' DC output conductance, from a 40 mV drain step,
predicts only -63 dBc for all drain effects together, so the drain action is not quasi-static.
These runs took about 110 CPU minutes.

The model carries no drain term: its devices see a fixed drain voltage, so it leaves this
product out (see Model against transistors). A drain term would need the common-mode
impedance at the drains, the drain-to-gate coupling, and a device response to drain voltage
that is not yet characterised.

The product can be lowered in the circuit, at a cost:

- Terminating the output's common mode off chip (load midpoint or balun centre tap to AC
  ground) gave 8 dB at tt and 10.4 dB at ss_cold, at no cost on chip; the specification's
  bench load leaves the common mode open, so this is an application note, not a fix.
- A common-mode damper on chip, 2 x 250 ohm of rppd from the drains to a node with about 20 pF
  to VSS (about 2000 um2 of MOS capacitor), gave 3.6 dB at tt and 4.1 dB at ss_cold, for 1.4 dB
  of wanted level and no DC power (what-if with an ideal resistor and capacitor). It would be a
  new block and needs its own review; it is later work.
- Gate-node capacitance, a lower gate-node impedance, the LO duty and a switch above the
  transconductor did not help.

## Model against transistors

`make products` (2026-12-20, tt) runs the model bench with the switching bench at both fLO
and the spec500 and spec50 transients, and reads every product from the records with the same
code. The model columns are the model fed its tt parameters, with the ideal pulse and with the
switching bench's series; the transistor columns are the whole IP with the extracted core
(spec50 recorded from 70 ns). Levels in dBc, the wanted tone in dBm:

| Product | 500 MHz model, pulse | 500 MHz model, switching bench | 500 MHz transistors | 50 MHz model, pulse | 50 MHz model, switching bench | 50 MHz transistors |
|---|---|---|---|---|---|---|
| wanted fLO+fBB (dBm) | 2.4 | 1.5 | 1.3 | 2.3 | 2.0 | 1.7 |
| image fLO-fBB | below -200 | below -200 | -62.9 | below -200 | below -200 | -73.4 |
| LO feedthrough fLO | below -200 | below -200 | -86.4 | below -200 | below -200 | -82.2 |
| 3fLO+3fBB | -93.9 | -75.2 | -50.2 | -113.8 | -69.8 | -48.0 |
| 3fLO-3fBB | -93.9 | -75.2 | -53.6 | -113.8 | -69.8 | -51.5 |
| fLO-5fBB | -89.3 | -84.2 | -86.9 | -89.3 | -89.2 | -77.7 |
| fLO+7fBB | -132.5 | below -200 | -102.7 | -132.5 | below -200 | -83.2 |
| 5fLO-fBB (outside the band) | -14.3 | -13.6 | -14.3 | -13.9 | -14.0 | -14.2 |
| worst 2fLO+m fBB, m from -8 to 8 | below -200 | below -200 | -65.8 | below -200 | below -200 | -84.0 |
| worst in band (dBc) | -89.3 | -75.2 | -50.2 | -89.3 | -69.8 | -48.0 |

The model with the switching bench's series holds the wanted tone to 0.2 and 0.3 dB, because
that series carries the gate kickback; the ideal pulse is 1.1 and 0.6 dB high. 5fLO-fBB, which
nothing cancels, agrees within 0.7 dB, and fLO-5fBB within 2.7 dB at 500 MHz. Where the model
misses by more than 3 dB:

- 3fLO +- 3fBB: 25 and 22 dB low with the switching series, 44 and 66 dB with the pulse. This
  is the drain term that the model leaves out (What sets 3fLO+3fBB).
- Image, LO feedthrough and the 2fLO products: the nominal model has six identical paths and
  two identical sides, so it gives none. In the transistors they come from the combiner's
  node errors (the model fed those gives -65.5 dBc of image, `combmodel`), the LO skews (1.1 ps
  at tt) and the two sides' unequal wiring (133.2 and 135.4 fF on OUTP and OUTN); in the
  agreement run the fit feeds them in.
- fLO-5fBB and fLO+7fBB at 50 MHz (-77.7 and -83.2 dBc against -89 and below): not traced. They
  lie 30 dB or more below the worst product. The switching series stops at fifth order, so
  that model has no seventh-order term at all.

## Long records

`make sweep` (2026-12-20, tt) runs the model with the pulse over fLO from 50 MHz to 1 GHz and
fBB of 1, 5, 10, 20 and 50 MHz and fLO/32, leaving out fBB at or above fLO/2, where the image
meets the baseband's own products; beside it two transistor points that CI does not run
(spec200, and spec500_bb50 at fBB = 50 MHz, extracted core). Per fLO, the model's range over
fBB:

| fLO (MHz) | fBB (MHz) | Wanted, model (dBm) | Worst product, model (dBc) | Which |
|---|---|---|---|---|
| 50 | 1, 1.5625, 5, 10, 20 | 2.25 to 2.29 | -113.7 to -89.3 | fLO - 5fBB at fBB 1 MHz |
| 100 | 1, 3.125, 5, 10, 20 | 2.35 to 2.36 | -107.8 to -89.3 | fLO - 5fBB at fBB 1 MHz |
| 200 | 1, 5, 6.25, 10, 20, 50 | 2.39 | -89.3 | fLO - 5fBB |
| 300 | 1, 5, 9.375, 10, 20, 50 | 2.40 | -89.3 | fLO - 5fBB |
| 500 | 1, 5, 10, 15.625, 20, 50 | 2.41 | -89.3 | fLO - 5fBB |
| 700 | 1, 5, 10, 20, 21.875, 50 | 2.41 | -89.3 | fLO - 5fBB |
| 1000 | 1, 5, 10, 20, 31.25, 50 | 2.41 | -88.1 | 3fLO - 3fBB |

| fLO (MHz) | fBB (MHz) | Wanted, model (dBm) | Wanted, transistors (dBm) | Worst, model (dBc) | Worst, transistors (dBc) | Transistors' worst product |
|---|---|---|---|---|---|---|
| 200 | 6.25 | 2.39 | 1.42 | -89.3 | -50.1 | 3fLO + 3fBB |
| 500 | 50 | 2.41 | 1.03 | -89.3 | -50.7 | 3fLO + 3fBB |

The sweep fails as a prediction of the worst product: without the drain term the model's worst
product is about 39 dB below the transistors' at both points, where 3fLO+3fBB sets it at
-50.1 and -50.7 dBc. The wanted tone is 1.0 to 1.4 dB high, the kickback that the pulse leaves
out. At fBB = 50 MHz and fLO = 500 MHz the transistors' image rises to -55.4 dBc (-62.9 dBc at
fLO/32), the combiner's phase error growing with frequency. What the model does show is the
cancellation: no product that six equal paths cancel appears anywhere in the sweep, and the
baseband's own fifth-order product sets its level at every fLO below 1 GHz.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise is an estimate from `.noise` at an operating point with path 0's switches on, into the
bench's load at 500 MHz (`make noise`, ngspice's own solver because KLU breaks `.noise`,
2026-12-20, extracted core). Two paths conduct at every instant, each for a third of the time,
so the white output density in operation is taken as twice that of one path. The gate node's
density at 10 MHz is the baseband side's noise, which the paths convert to the output with the
wanted tone's gain.

| Corner | Gate DC | Path current a side | Output density at 500 MHz, one path | Estimate, two paths | Gate node at 10 MHz |
|---|---|---|---|---|---|
| tt | 0.669 V | 6.07 mA | 9.69 nV/rtHz | -147.3 dBm/Hz | 12.1 nV/rtHz |
| ss_hot | 0.719 V | 5.60 mA | 8.12 nV/rtHz | -148.8 dBm/Hz | 12.5 nV/rtHz |
| ss_cold | 0.663 V | 3.61 mA | 7.08 nV/rtHz | -150.0 dBm/Hz | 11.5 nV/rtHz |
| ff_cold | 0.623 V | 6.25 mA | 10.1 nV/rtHz | -146.9 dBm/Hz | 10.8 nV/rtHz |

Against the wanted tone at tt (+1.28 dBm, spec500) the output floor is about -148.6 dBc/Hz.
The gate node's 12.1 nV/rtHz against the 0.13 V peak swing (92 mV rms) is -137.6 dBc/Hz for
one node; the baseband side therefore sets the floor near the carrier, at about -138 dBc/Hz
or a few dB better where the six nodes' noise is uncorrelated. Both are estimates: the
switching's folding of noise from the LO harmonics is not in them.
