# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are schematic
simulations at tt unless stated.

## Path array level 2.6 dB short of target
- Symptom: with 24 um transconductors and 24 um switches a slice, a development bench of the
  path array alone (LO phases from pulse sources through 100 ohm, gates through 1.46 kohm, not
  kept in the repository) gave -2.3 dBm at the wanted tone at tt (target +1 dBm).
- Cause: gate kickback through the 1.46 kohm combiner nodes cost 1.9 dB (the same bench
  with 10 ohm sources gave -0.45 dBm), and the 27 ohm switch degenerated each path
  device by 1/(1 + gm*Rsw), another 1.8 dB.
- Fix: transconductors 32 um a slice and switches 40 um a slice (final inverter scaled to
  match): +0.3 dBm at 27.6 mW in the same bench; the whole IP gives +0.29 dBm at tt (spec500).

## Combiner image at -56 dBc
- Symptom: the combiner bench gave an image sequence of -55.8 dBc against the project's
  -60 dBc row, with 0.17 deg of phase error on nodes 0 and 3.
- Cause: the make-up resistors of nodes 0 and 3 (81.6 kohm and 12.6 kohm) were drawn at
  1 um width, 420 um of body against 24 um on the other nodes. Their body capacitance
  delayed those two nodes against the 1.46 kohm Thevenin resistance.
- Fix: the make-up resistors are 0.5 um wide (a quarter of the area). Their ratio barely
  matters, because they are a few percent of each node. Image -65.6 dBc.

## Spectrum record not settled at 30 ns
- Symptom: recording from 30 ns, the first two baseband periods differed by -59 dBc
  (DC and the lowest bins), against the -60 dBc settling criterion.
- Cause: the chokes' differential mode (1 uH into the 50 ohm half-load, 20 ns) carries a
  small error from the operating point.
- Fix: the spectrum benches record from 50 ns.

## Ring corrupt at tt
- Symptom: the TSPC ring skipped and doubled phases at 3 GHz, tt.
- Cause: the first-stage node sagged during evaluation (stack order, and a keeper too strong).
- Fix: clock transistor on top of the stage-2 stack; 2 um long keepers on the dynamic nodes.

## Preset lasting two to three clocks
- Symptom: after RST fell, the ring was held at 110000 for two or three clocks, not one.
- Cause: the small synchroniser's complement output was too weak for the preset gate and was
  sampled at mid-level.
- Fix: a registered preset flop, fed through an inverter.

## 9 ps skew between LO phases
- Symptom: pre-driver outputs skewed by up to 9 ps at tt.
- Cause: dummy inverter loads did not load the phases like the NOR input did, and the NOR's
  last-switching input delayed its own phase.
- Fix: replica NOR and first-stage loads on every phase, the NOR fed through inverters of the
  flop outputs. Skew 1.1 ps at tt (lostart).

## LO duty 34.8 %
- Symptom: each pre-driver pulse was 34.8 % of the LO period, not 33.3 %.
- Cause: a TSPC output falls one stage later than it rises.
- Fix: a skewed output buffer, set at tt to 33.33 %.

## Ring recovery hidden by a power-up preset
- Symptom: the ring-recovery bench showed correct start-up from every forced state, because a
  preset from the synchronisers' power-up state reset the ring first.
- Cause: the synchroniser and enable nodes were left to the operating point.
- Fix: the bench forces the synchronisers and ENF to their settled state, so only the NOR
  feedback acts.

## Bias loop gain of three
- Symptom: the replica loop barely regulated (gate DC creeping over microseconds).
- Cause: an NMOS-input error amplifier with inputs only 0.12 V below VDD ran its pair in
  triode; earlier, a junction-area typo (w*0.34 without its unit) put mm2 junctions on the sinks.
- Fix: matched NMOS followers shift both inputs into a PMOS-input stage; the replica drain
  sits 0.11 to 0.18 V below VDD; junction areas corrected.

## Injection source out of saturation at ss_hot
- Symptom: at ss_hot the loop's control node sat at 0.32 to 0.41 V and a cascode mirror
  left the injection sources at their saturation edge.
- Fix: long simple PMOS sources (45/2.2 um, W/L 20, W*L 99 um2).

## Bias current spread of 9 % a chip
- Symptom: over seeded mismatch samples the path current varied by 9 % (sigma).
- Cause: small reference, target and follower-sink devices.
- Fix: four times their area: 5.6 % sigma over 12 seeded samples at tt (a development run of
  the bias bench).

## LO benches loaded with a superseded slice
- Symptom: lostart reported 33 ps pre-driver edges at tt while the path array had grown.
- Cause: lostart and ringrec carried a hand-made load model of the first 24 um slice (8/16 um
  final inverter, 24 um switches); the slice is now 12/24 um and 40 um.
- Fix: both benches load the pre-drivers with pu_core itself through one shared fixture. Edges
  are 39 ps at tt and 56 ps at ss_hot (sign-off run); the pre-driver was sized for the old load
  and is not resized yet.

## Ring fails at 6 GHz
- Symptom: the 1 GHz spectrum bench (6 GHz clock) gave a wanted tone of -30 dBm at tt and
  below -130 dBm at ss_hot and ss_cold (sign-off run, stretch row); only ff_cold works.
- Cause: the TSPC loop is about 2.3 fan-out-of-4 delays against a 2.8-delay clock period at
  3 GHz, ss_hot; development runs put its limit at 4.5 to 5 GHz at tt and 3.1 to 3.2 GHz at
  ss_hot. Upsizing bought about 5 %.
- Fix: none yet. It needs another ring structure (for example latches on both clock phases);
  listed in `signoff/pending` as lo_ring_margin and stretch_spur_1g.

## Path current starved at ss_cold
- Symptom: a slice device carried 1.11 mA at ss_cold against 1.90 mA at tt, and the wanted tone
  fell to -1.63 dBm there (spec500, sign-off run of 2026-12-19, schematic).
- Cause: the beta multiplier's pair ran in strong inversion, so its current went as
  1/(mu R^2). Cold mobility and the wcs rppd left 0.61 of the tt current, while the short
  channel path device needs about 1.65 mA at ss_cold for the tt gm.
- Fix: the pair runs in weak inversion (32/2 and 256/2 um, equal 8 um fingers), so the
  reference goes as n kT/q ln 8 / R, and the resistor is 34.5 um: 2.21, 2.04, 1.32 and 2.28 mA
  at tt, ss_hot, ss_cold and ff_cold, -0.99 dBm at ss_cold (bias bench and spec500 by
  `signoff sim`, 2026-12-20, schematic).

## Weak-inversion reference weaker than its sizing sweep
- Symptom: a sizing sweep promised 0.69 of the tt current at ss_cold; in bias_gen the path
  current moved only from 0.586 to 0.593 of tt (bias bench, development runs, schematic).
- Cause: the sweep used unequal finger widths, whose width-dependent threshold moved the pair's
  voltage difference with temperature.
- Fix: equal 8 um fingers (0.65 of tt), and 16 % more current overall for what remains.

## Stress deck read node names as variables
- Symptom: the stress bench stopped with unknown variables, then with "RHS invalid".
- Cause: ngspice read `$slice.sa` as a variable named `slice.sa`, and the spectrum include
  leaves its linearized plot current.
- Fix: node suffixes set as variables, and `setplot tran1` before the measurements.

## Gate contacts outside the poly
- Symptom: KLayout DRC Cnt.g and Cnt.d on the drawn path array (`signoff run --only drc`).
- Cause: the outer contacts of the gate bars stuck out past the poly of the 0.13 um fingers.
- Fix: the poly bar runs 0.1 um past the outer fingers.

## Tap-strip end vias
- Symptom: DRC V1.c1 at the end of each tap strip.
- Cause: the last Via1 overhung its Metal1.
- Fix: the strips' Metal1 runs to 0.1 um from the array edge.

## Gate nets coupled and unequal
- Symptom: `signoff extract` gave 20 fF between neighbouring gate tracks, and 42.8 fF on G0 and
  G17 against 58.4 fF on the others.
- Cause: the Metal4 gate tracks had no shields and the end tracks had one neighbour.
- Fix: a VSS shield between every gate track: 64.4 to 64.7 fF each.

## Drain buses unequal
- Symptom: OUTP 117.6 fF against OUTN 133.1 fF (extraction).
- Cause: the OUTN riser ran beside the VDD track, and the LO pins crossed under OUTN only.
- Fix: one shared riser track and a VSS stub under OUTP: 133.2 and 135.4 fF.

## Metal2 pads too close
- Symptom: DRC M2.b between neighbouring via stacks.
- Cause: the via-stack pads were 0.16 um apart.
- Fix: the pads are turned to 0.34 x 0.44 um.

## Planted layout fault too weak
- Symptom: one slice's switch-gate wire lengthened by 24 um (+7 fF) moved core_skew by only
  1.07 ps at tt (a patched copy, `signoff sim`), under the 2 ps row.
- Cause: the final inverter drives its 114 fF of switch gates hard, so 7 fF is a small step.
- Fix: the fault draws the wire over the whole array height (+14 fF), which the row catches at
  tt, ss_hot and ss_cold.

## Extracted core eight times the devices
- Symptom: with Magic's extraction of pu_core the whole-chip spec500 took 14.2 CPU minutes at
  tt against 8.3 on the schematic (`signoff sim`, 2026-12-20), too slow for CI.
- Cause: the extraction has one device a finger (600, 60 of them shorted dummies) where the
  schematic has 108 multi-finger devices.
- Fix: `tools/merge_fingers.py` merges the fingers of each device back into one device with
  the summed width, finger count and junction areas, drops the dummies and keeps every
  capacitor; signoff matches the result to the schematic and simulates it (`extracted`).
  spec500 at tt takes 9.4 CPU minutes.

## Pre-driver slow into the 40 um switches
- Symptom: pre-driver edges of 56 ps at ss_hot against 39 ps at tt (lostart, sign-off run of
  2026-12-19).
- Cause: lo_drv was sized for the first 24 um switches.
- Fix: the last two stages widened (20/36 um and 44/104 um) and the third stage's PMOS set to
  1.8 times its NMOS, so its output rises as fast as it falls: 31 ps at tt, 45 ps at ss_hot,
  22 ps at ff_cold (lostart, `signoff sim`, 2026-12-20, schematic).

## Shift-ring LO generator lost its pattern at ss
- Symptom: the plain shift ring with a half-rate corrector (doc/attempts, lo_margin attempt 2)
  started in 2 to 3 cycles at tt and ff_cold but never held its pattern at ss_hot or ss_cold:
  after 10 to 20 correct cycles a correction fired on a legal ring (lostart, `signoff sim`,
  2026-12-20, schematic).
- Cause: not found. On the way, static master-slave synchronisers were too slow (about 200 ps
  clock-to-Q at tt), a parallel preset to 0 reached only 0.60 V against the data path until
  series blocking devices were added, and a glitch-free third stage could not hold the ring at
  ss.
- Fix: none in the product. The TSPC ring with its NOR feedback stays, and lo_margin stays in
  `signoff/pending` with its figures.

## Ring fault aimed at an unmet row
- Symptom: the first clean-clone sign-off run of 2026-12-20 failed its faults check: "spec:lo_margin
  fails without the fault too, so it can catch nothing".
- Cause: the wrong-tap fault had been moved to lo_margin, the 3.9 GHz row with the fewest runs,
  which the ring misses at ss_hot and ss_cold without any fault.
- Fix: the fault is caught by lo_startup again, a row met at every corner.

## Bias loop without gain at the fast crossings
- Symptom: at ff 1.08 V 85 C with bcs passives the replica loop gain fell to 4.4 dB, and at
  ff 1.32 V -40 C with wcs passives below 0 dB at every frequency (`make crossed`, 2026-12-20,
  schematic); the bias rows still passed.
- Cause: the gate DC there lies close to the 0.6 V baseband common mode, so the injection
  current is small, VCTRL sits near VDD - |Vtp| and the amplifier's input device XMA1 is in
  triode.
- Fix: every gate node and GR sinks a fixed 2.5 reference currents (160/4 um), so the injection
  never runs near zero, and the injection devices grew from 45/2.2 to 60/2.2 um so they stay
  saturated over that floor at ss 1.08 V 85 C bcs. A floor of one reference current gave
  7.9 dB at ff 1.32 V -40 C wcs; two with the old injection devices cut ss 1.08 V 85 C bcs to
  12.2 dB. Loop gain now 18.0 dB or more at every crossing and 29.6 dB or more at every locked
  corner (`make crossed`, `make loop`, 2026-12-20, schematic). The floor costs some matching:
  the worst mismatch sample went from -43.1 to -40.6 dBc (LO feedthrough), see the review
  table, R7.

## Drain above the devices' rating at 50 MHz, ff_cold
- Symptom: the transconductors' drain-source voltage peaks at 1.77 V at ff_cold with fLO
  50 MHz (`make stress`, 2026-12-20, extracted core), above the 1.65 V of the kit's process
  specification.
- Cause: the output swing rides on the 1.32 V supply, and the ff corner carries more path
  current than it needs for the tt gm.
- Fix: none yet; a reference that holds gm rather than current would cut the current at
  ff_cold. Listed in `signoff/pending` (device_stress).

## Half-rate clock with a 126 ps low phase (LO attempt 3)
- Symptom: in the half-rate LO of attempt 3, the ring by three ran at the wrong period and the
  reset preset never fired at ss_hot with a 3.9 GHz clock (development runs of attempt 3 on
  its own bench, schematic, 2026-12-20, as are the figures of the next entries).
- Cause: the TSPC divider's QB falls in one stage and rises in two, and its buffer chain added
  to the difference, so the half-rate clock was low for 126 ps of 512 ps. Stage 2 could not
  precharge and stage 1 could not settle in that time.
- Fix: both buffer chains skewed against the divider (strong pull-up where the late edge
  passes): 244 and 269 ps at ss_hot, 239 and 274 ps at tt.

## Divider dividing by three (LO attempt 3)
- Symptom: the divide-by-two of attempt 3 gave a period of three clocks at ss_hot, 3.9 GHz.
- Cause: its QB node carried its own stage 1, the link inverter and two buffer chains, and
  its 3 um stage-3 devices could not move it within the 128 ps clock phase.
- Fix: stage-2 and stage-3 devices 5 to 6 um in two fingers, and both buffer chains moved to
  the link output, so QB carries only the loop.

## Retimer clock stops switching at ss (LO attempt 3, not fixed)
- Symptom: above 3.5 GHz at ss_hot and ss_cold the delayed retimer clock of attempt 3 stayed
  low, and the retimers sampled on wrong edges.
- Cause: each of the six inverters of the delay chain shifted the duty by 10 to 45 ps at ss
  (the last, loaded by six retimers, the most), until the 128 ps pulses vanished. Drivers of
  18 um in one finger were slower still.
- Fix: none in the product. The attempt was not taken (`doc/attempts/lo_margin-3.md`).

## Pulse clocks from the divider's evaluation node (LO attempt 3, dropped)
- Symptom: half-rate clocks made as pulses from copies of the divider's stage-2 node (one foot
  on the divider's stage-1 node, the other on its complement) gave aligned edges at tt and
  ff_cold, but at ss with a 3.9 GHz clock the pulses reached 0.39 V or stayed flat, and a
  variant with an inverter on the foot lost the pattern at ff_cold with a 3 GHz clock.
- Cause: each pulse lasts only the clock's high phase, which three inverters at ss could not
  pass at full swing, and the complementary foot came from a stage that settles only while
  the clock is low.
- Fix: none for the pulses; the half-rate clocks were taken from the divider's QB and link
  outputs instead (`doc/attempts/lo_margin-3.md`).

## Mismatch figure lost to the injection floor
- Symptom: with the bias generator's injection floor drawn as 80/2 um sinks, the worst
  mismatch sample went from -43.1 to -39.8 dBc (LO feedthrough), sign-off run of 557cc45.
- Cause: the injection sources carry the floor on top of their old current, so their
  mismatch moves each gate node further, and the sinks add mismatch of their own.
- Fix: sinks 160/4 um (half the sigma): -40.6 dBc in the sign-off run of e28f670. The
  rest is the price of the floor and stays within the -30 dBc row.

## Two-edge pulse former shortens and spreads the duty (duty attempt 1, not taken)
- Symptom: formers Pk = NOT NAND(qk, qb(k+2)) gave 31.4 % at tt and 30.0 to 31.2 % at ss_hot
  with a 3 GHz clock; taking A from qbk through its own inverter gave 32.2 % at tt and a
  20 ps skew at ss_hot (development runs, schematic, 2026-12-20, as in the next entry).
- Cause: the start passes the link inverter (46 ps at tt, loaded by the next flop and the
  NOR tap), the end does not; and flop 0, fed from the NOR near its setup limit, lets its QB
  fall slowly, which moves both pulses that use it.
- Fix: none in the product. The skewed buffer stays (`doc/attempts/lo_duty-1.md`).

## Centred former drifts at ss (duty attempt 2, not taken)
- Symptom: a former whose end is set by qb(k+2) alone, centred at tt (33.31 to 33.47 %), gave
  33.88 to 35.02 % at ss_hot and 33.67 to 34.26 % at ss_cold with a 3 GHz clock.
- Cause: centring took a weak 1 um PMOS for the end edge, whose slow rise grows more at ss
  than the start path does; the extra load on QB also slowed the ring by one start-up cycle.
- Fix: none in the product (`doc/attempts/lo_duty-2.md`).

## Latch former with a complementary output (duty attempt 3, not taken)
- Symptom: a former set and reset by one-clock pulses from the rising edges of qk and
  q(k+2), through a NOR latch and two cross-coupled inverter chains, gave 32.39 to 33.10 %
  at the switch gates over the corners with the strongest pair, against 33.20 to 33.73 % for
  the skewed buffer, and 1.0 to 2.5 mW more in lo_gen at tt (the review's runs and our run at
  xc = 6, lostart fixture at 3 GHz, schematic, 2026-12-20). As first written, the plan drew
  the true output from the latch's complement, which inverts every pulse.
- Cause: the latch output that rises waits one NOR pull-up for the other to fall (80 ps at tt,
  128 ps at ss_hot); the cross-coupled pairs align the crossing of the two chains but each
  single-ended output keeps its own pull-up and pull-down.
- Fix: none in the product (`doc/attempts/lo_duty-3.md`).

## 50 MHz record not settled at 50 ns on the extracted core
- Symptom: `make settling` on the extracted core at tt gave two consecutive 50 MHz periods
  that differ by -57.2 dBc against the -60 dBc criterion (500 MHz: -65.0 dBc). The whole
  difference sits in bins 0 to 5 (DC to 7.8 MHz); the worst product agreed to 0.001 dB.
- Cause: the chokes' differential start error, 7.4 mV averaged over the first LO period at
  50 ns, decays with a 22 ns time constant, and at 50 MHz the operating point's start state
  (paths 0 and 1 on) is left within the first 20 ns cycle, so the error is larger than at
  500 MHz.
- Fix: the 50 MHz benches (spec50, settle50, stress50) record from 70 ns: -65.2 dBc
  (`make settling`, extracted core, tt, 2026-12-20).

## The model's image hides behind the baseband leak
- Symptom: a model test that planted one path's gain error expected the image to be the
  worst product at 500 MHz, and the spur finder picked bin fBB instead.
- Cause: a path's gain error also lets the baseband through at fBB, weighted by the pulse's
  mean (1/3) against its fundamental (0.276). The choke still passes 15.6 MHz, so this leak
  lies about 0.6 dB above the image at 500 MHz; at 50 MHz it is about 13 dB below.
- Fix: none needed in the circuit; the test checks both levels against their hand values,
  and the mismatch run's worst bin may be fBB.

## One widened slice does not come back as 5/6 of its change
- Symptom: with slice 0's MA widened by 2 % (a third of path 0's side-P device) in a
  development copy of the extracted core, the mismatch fit returned 0.133 % on path 0 and
  moved paths 1 and 5 with the same sign, where the minimum-norm split of a lone device change
  gives 5/6 of it and 1/6 alternating.
- Cause: the plant is not a lone device change. The wider device's own larger kickback ate
  half of its current change (0.29 % against 0.58 %), and through the shared gate node it
  moved device B of path 3 by 0.14 % and the neighbours by 0.04 to 0.1 %. Zero-volt ammeters in
  the 36 drains showed it.
- Fix: the fit is checked against the ammeters' own pair sums (it matches them to 0.006 % of a
  device phasor) and, for the exact split, on synthetic records; the agreement row is the test
  on transistors.

## Model fed a measured switching series still misses 3fLO+3fBB by 25 dB
- Symptom: with each device's own switching measured on transistors (kickback, turn-on
  instant, source node, as a power series in the gate voltage at each LO harmonic), the model
  gave -75.6 dBc at tt against -50.2 dBc in spec500.
- Cause: the product comes from the drains' open common mode, which the switching bench holds
  at the supply and the model does not carry.
- Fix: none in the model yet; it is written down as left out, with the runs that found the
  mechanism (design notes, What sets 3fLO+3fBB).

## Controller floorplan stopped with PDN-0185
- Symptom: the flow's floorplan step stopped with PDN-0185 at 30 % core utilisation.
- Cause: six flops make a core of about 33 um, and the platform's TopMetal1 power stripes
  need about 55 um.
- Fix: a fixed die of 100 x 100 um with the core from 18 to 82 um.

## Flow timing script crashed OpenSTA
- Symptom: OpenSTA stopped on signal 11 in the flow's timing script, and `measure.flow` exited
  non-zero.
- Cause: the fanout violation count was asked for before any check report had been made.
- Fix: the script reports the check types first.

## drv_en rises one clock after bias_en
- Symptom: the logic bench's first expectation, drv_en rising two clocks after EN, failed.
- Cause: drv_en is a register fed from the EN synchroniser's second flop, so it rises on the
  third edge, one after bias_en.
- Fix: the bench expects two edges for bias_en and three for drv_en.

## Yosys wrote the controller flat, without supplies
- Symptom: `write_spice` wrote no subcircuit and no supply pins.
- Cause: the module marked top is written flat, and cell modules read without bodies are taken
  as black boxes.
- Fix: the cells are read with `-noblackbox`, VDD and VSS are added as global inputs, then the
  cells are marked black boxes and the top mark is removed (`tools/ctrl_spice.py`).

## Controller netlist under the netlist key
- Symptom: with the controller under the `netlist` key, ngspice stopped on an unknown
  subcircuit `sg13g2_buf_1`.
- Cause: signoff includes such a file as it is and adds no standard cells.
- Fix: the controller is given under `schematic`, for which signoff pulls each standard cell
  it uses from the kit's SPICE.

## A stale gates_low flag could end an EN-off sequence early
- Symptom: found by the review of the controller change (K3). With the flag synchroniser
  sampling all the time, it held a true flag through a bias start-up. An EN that fell just
  after the gates rose through the trip let drv_en fall three clocks later with the gates
  still rising, about 1.4 mA a side cut at tt and 1.96 V at the drain.
- Cause: the flag synchroniser kept the old flag while EN was high.
- Fix: the flag synchroniser is held clear while the synchronised EN is high, and gates_low is
  qualified by the enable ramp at its top. The logic bench gave 4428 failures on the old RTL
  and 0 on the new (`python3 -m measure.logic`, 2026-12-21).

## Sinks too weak for the switch-off current
- Symptom: with the 4 um sinks the gates settled at 0.126 V (tt) and 0.194 V (ss_hot) after EN
  fell, so the baseband peak on top left 0.19 and 0.85 mA a side, over the 0.1 mA that the
  switch-off spike allows (review K4).
- Cause: the sinks pull against the combiner's 1.46 kohm and the running injection.
- Fix: 16 um sinks, and the ramp's resistor lengthened from 486 to 680 um, so the gates still
  fall over 200 ns or more. The gates now settle at 0.03 to 0.06 V.

## A gate-sensing gates_low was too slow
- Symptom: the first gates_low compared the six gate nodes with a threshold device against a
  leakage-copy pull-up. At the gate levels that the spike allows it ran on nA into about
  20 fF, took 1 to 3 us, and never switched at ss_cold.
- Cause: the trip sat in deep subthreshold.
- Fix: gates_low is taken from the enable ramp near its top, where the widened sinks hold the
  gates low, and cleared by the bias enable. The bias bench shows the current a side at the
  flag's rise at every corner (row gates_low_current).

## Bias bench with a running 50 MHz clock
- Symptom: a six-phase 50 MHz clock through the whole bias bench cost 14.4 CPU minutes a
  corner.
- Cause: about 35 time points a clock edge over 20 us.
- Fix: P0 alone runs at 50 MHz around each stop and restart, and a 2.5 MHz clock keeps the
  detector released in between. The bench takes under 0.5 CPU minutes a corner.

## Spectrum benches ring the drains during their settling
- Symptom: in the enable bench's first running window, started like the spectrum benches by a
  RST preset, the drains rang to 3.6 V at tt in the first 10 ns.
- Cause: from that operating point every switch opens for about three clocks while the chokes
  carry their running current.
- Fix: the enable windows hold the ring, the synchronisers and the pre-driver latches by
  `.ic`. The spectrum benches record from 50 or 70 ns, after this has died away, so their
  figures are not touched. Device stress is read over the record only.

## An .ic on a resistor midpoint under KLU
- Symptom: a window's transient stopped with "KLU mode cannot create a new element" and then
  "out of memory".
- Cause: an `.ic` on a net that joins only rppd resistors (bias_gen's target_a to target_c).
- Fix: the enable bench leaves such nets to the operating point.

## Last LO pulse 9 % short at an EN-off edge, 500 MHz
- Symptom: in the enable bench's en_off_500m window at tt, the last pulse of phase 5 before
  the drivers stop was 0.914 of a third of the LO period, starting 67 ps late (development
  run, 2026-12-21). At the other corners the shortest pulse was 0.98 to 1.00.
- Cause: not traced in a run. ENF changes half a fast clock from the ring's edges, which
  leaves the pre-driver's enable latch little time before its own phase rises at 3 GHz.
- Fix: none yet. The pulse is whole and full-swing, the gates are at their off level when it
  comes, and the row enable_whole_pulses (at least 0.9) holds it at every corner.

## ringrec lost its pattern once the controller was in the fixture
- Symptom: in the clean-clone run of fe48456, ring_recovery gave 999 cycles in 10 of 20 cases
  (ss_hot, ss_cold and ff_cold), where it had given 6 at most.
- Cause: the forced-state cases start with RST low, so the controller's flops took whatever
  state the operating point gave them. Where drv_en started low, the pre-drivers stayed
  disabled for the three clocks the flag synchroniser needs, and longer where the ring had not
  yet corrected.
- Fix: ringrec sets both latches of every controller flop to the state they hold with EN high
  (the state they keep while the clock is stopped), by `.ic` on nodes that `tools/ctrl_spice.py`
  now names after the registers. Worst case 6 cycles again.

## model_agreement missed after the netlist changed
- Symptom: with clock_monitor and gates_low in the mismatch run's netlist, two of eight samples
  missed the 2 dB row (3.86 and 4.36 dB); the run of a216fb1 had met it.
- Cause: the new devices changed every sample's draws, and in those two samples the skew and
  gain images nearly cancel (-70.6 and -68.4 dBc), so the model's own error of -57 to -73 dBc
  shows as several dB. Near cancellation a dB comparison can pass or fail by chance of level:
  in sample 2 the model's image phasor is about 90 deg from the transistors' (attempt 1).
- Fix: none yet. Attempt 1 (skews at the switch gates) did not close it; the row is pending.
