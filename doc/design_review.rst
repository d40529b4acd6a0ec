Design review
=============

The plan was reviewed twice before design work. The first round (R1 to R11) worked concrete
cases through the plan; the second (C1 to C5) added cases found by reading the plan and the
specification. Each line names the test or run that answers the finding and what that run
gave. Figures are schematic simulations unless the line says otherwise; the run is named in the line.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result and status

   * - R1
     - The TSPC ring sticks at 000000 or 111111 when its dynamic nodes decay before the clock starts, and a watchdog clocked by P0 deadlocks
     - high
     - D0 = NOR(P1, P2, P3) makes the ring self-correcting; no watchdog
     - ``ringrec`` bench, forced states 000000, 111111, 101010, 100000 and a clock starting 1 us after RST falls; project row ``ring_recovery``
     - worst 5 cycles (tt, ff_cold) and 6 (ss_hot, ss_cold) against 10, sign-off run; fixed

   * - R2
     - A resistive bias weight leaves no room for the gate DC at 1.08 V, -40 C
     - high
     - The replica loop in bias_gen injects matched currents into the six gate nodes and GR
     - ``bias`` bench gate DC at every corner; ``spec500`` wanted tone at ss_cold
     - gate DC 0.669, 0.719, 0.663, 0.623 V and path current 2.03, 1.87, 1.21, 2.08 mA a slice device at tt, ss_hot, ss_cold, ff_cold (weak-inversion reference, see N4; injection floor, see N7); spec500 wanted -0.54 dBm at ss_cold on the extracted core, sign-off run of 2026-12-20; fixed

   * - R3
     - Make-up from the opposite I leg loads the I legs 31 % harder than the Q legs (-39 dBc image)
     - high
     - Nodes 0 and 180 take make-up from both Q legs; every leg carries 2.049 units
     - ``combiner`` bench at every corner: leg spread and image sequence; project row ``combiner_image``
     - leg-load spread 0.004 to 0.018 %, image -64.4 to -65.6 dBc at every corner; fixed

   * - R4
     - An EN synchroniser at the LO rate delays start-up past 10 cycles, and one shared drv_en cuts pulses
     - high
     - EN is synchronised by two TSPC stages on the fast clock and never cleared by RST; each lo_drv latches its enable while its own phase is low
     - ``lostart`` with the controller and EN high through reset at every corner; the enable bench's EN-off and EN-on windows (row enable_whole_pulses)
     - 3 cycles at tt and ff_cold, 6 at ss_hot and ss_cold, at every release phase; with the controller 3 cycles at tt (development run); the shortest LO pulse at an enable edge is judged by enable_whole_pulses at every corner; fixed

   * - R5
     - The output-level chain is 4 to 6 dB optimistic (gate kickback, output resistance)
     - high
     - Both losses budgeted; the slice bench closes the chain; transconductors and switches widened
     - ``make slice`` at 50 and 500 MHz; ``spec500`` wanted tone at every corner
     - chain -0.80 dBm at 500 MHz and +1.95 dBm at 50 MHz (tt, 2026-12-19); whole IP on the extracted core +1.28 dBm at tt and worst -0.90 dBm at ss_hot (3.1 dB over the limit), sign-off run of e28f670 (2026-12-20); fixed

   * - R6
     - Opening every switch while the chokes carry current kicks the drains by volts
     - high
     - On EN falling the gate bias ramps below threshold over >= 200 ns; RST never gates the drivers or the bias
     - ``bias`` bench ``ramp_ns`` at every corner; the enable bench, row enable_drain_peak (every window's drain peak at most 50 mV over the running peak)
     - ramp 215 to 457 ns at the four corners with the 16 um sinks; drain peaks of the EN, RST and clock windows 5 to 394 mV under the running peak at tt (development run); the controller ends the sequence on gates_low, not a count (F1); fixed

   * - R7
     - LO feedthrough is set by the A/B offset, not by gain
     - medium
     - Path device W*L = 19.2 um2 (three slices of 32 x 0.2 um); injection offsets below that
     - ``mc`` prints ``loft_dbc`` for each of 8 samples
     - loft_dbc -40.6 to -53.5 dBc over the 8 samples, power mean -44.8 dBc, extracted core, sign-off run of e28f670 (2026-12-20), after the bias generator's injection floor (-43.1 to -57.3 dBc, mean -45.5 dBc before it; -45.2 to -53.0 dBc, mean -48.1 dBc on the schematic core of 2026-12-19); fixed, with 0.8 dB left on the -44 dBc budget

   * - R8
     - Six shared gate and LO nets inside the core force a redraw for 18 paths
     - medium
     - pu_core has 18 LO and 18 gate inputs, MB of slice s on G(s+9); six-path mode ties them at the top
     - ``core_skew`` on the extracted core (``signoff/pu_core.toml``), 18 LO inputs and 18 switch-gate nets
     - spread of arrival 0.025, 0.039, 0.038, 0.016 ps at tt, ss_hot, ss_cold, ff_cold against 2 ps; the planted long switch-gate wire gives 2.11, 3.30, 2.99, 1.35 ps and is caught, sign-off run of 2026-12-20; closed

   * - R9
     - The sign-off run exceeds CI's time
     - medium
     - Spectrum benches start in their running state and record one period; faults aim at short benches; the LO benches, which only count cycles or read edges, run with step limits of 5 ps (lostart) and 20 ps (lostart39, ringrec) instead of 2 ps, and every bench uses the KLU solver
     - doc/ci-minutes.md, measured on the whole run
     - 246 CPU minutes and 41 minutes on 8 cores for the whole ``.ci/run`` on a clean clone of a216fb1 (2026-12-20), faults included, 64 % over the 150 CPU-minute budget; 267 CPU minutes and 44 minutes for 8e3edab with the same benches; 224 CPU minutes and 36 minutes for 9cfb96c, which lacked the model bench (about 9 CPU minutes at four corners), so the rest is this machine's spread between runs. 212 CPU minutes and 31 minutes on 8 cores for ec4bdf7, 41 % over. The same benches took 131 CPU minutes (20 on 8 cores) for 3b682a7 and 153 (22) for 9663a9e, and this machine's thread ran lostart39 at tt in 0.84 minutes against 0.40 in the run of 3b682a7, so the figure follows the machine more than the benches. The step limits cut the LO benches from 78 to 30 CPU minutes with the same cycle counts (run of 9663a9e); the spectrum benches and the mismatch run, 118 CPU minutes in that run, are set by their 50 ns settling start and one baseband period each (KLU gave the same figures and about 5 % less time for spec500 at tt in a side-by-side run). A 40 ns start settled to -60.2 dBc (settle500, schematic core, tt) against the -60 dBc criterion, too close to take. 200 CPU minutes for 98fac9a; 67 CPU minutes and 9.6 minutes on 8 cores for the first cut on a machine whose threads run about 4.5 times faster; open, listed (ci_cpu_minutes)

   * - R10
     - Freezing the dynamic ring for a static mismatch bench reads wrong states
     - medium
     - The clock keeps running; per-device gains and offsets are fitted from window middles and split by minimum norm (F5)
     - ``mc`` bench, 8 samples; the fit's synthetic tests; a development run with one slice widened by 2 %
     - model_err_db 0.21 to 1.84 dB over 8 samples (``signoff sim``, 2026-12-20, extracted core). The one-slice plant raised its device's current by only 0.29 % (its own kickback) and moved the device sharing its gate node by 0.14 %, so the 5/6 split is seen on the drain ammeters' pair sums (0.231 %) and the fit matches them to 0.006 %, not on the plant itself; fixed

   * - R11
     - A wrong flop preset self-corrects and passes lostart; a combiner fault on the mismatch row reruns eight long samples
     - low
     - The ring fault is a wrong NOR tap; the combiner fault (one resistor drawn 1 um long) is caught by the combiner bench, and the model fed the combiner's node gains shows the same image
     - ``[[fault]]`` ring_nor_tap on ``lo_startup``; combiner_length on ``combiner_image`` and on ``combiner_model_image``
     - ring_nor_tap: 999 cycles at every corner and release phase. combiner_length: combiner image -41.5 dBc and model image -41.5 dBc at tt against -65.5 dBc nominal (``signoff sim`` on a patched copy, 2026-12-20); fixed

   * - C1
     - RST during the EN-off sequence resets the controller to drv_en = EN = 0, so all switches open while the chokes still carry current
     - high
     - RST sets drv_en and clears the flag synchroniser, so the EN-off sequence restarts and ends only when gates_low has passed three flops again
     - the logic bench (RST at every point of the EN-off sequence); enable window rst_ramp (RST pulses during the ramp, drv_en must stay high)
     - logic bench 0 failures; drv_en stayed at 1.19 V or more through the RST pulses at tt, drain peak 378 mV under the running peak (development run); fixed

   * - C2
     - With no clock the dynamic ring drifts to all-low (every switch open at full bias) or all-high
     - high
     - Keepers on the ring nodes and a clock-loss detector holding bias_en low
     - ``bias`` bench scene 2 (clock stopped low, then high for 10 us; rows clock_loss_trip, clock_loss_release, gate_restart_overshoot); enable windows clock_restart and late_clock
     - keepers on every dynamic ring node; clock_monitor trips in 397 to 1037 ns and releases within 0.9 ns at the four corners; the gates stay at 0.098 V or less through a 10 us stop; clock_restart and late_clock drain peaks 390 mV or more under the running peak at tt (development run); fixed

   * - C3
     - Holding the ring in preset while RST is high charges the chokes with baseband current, which kicks the drains at release
     - medium
     - The ring keeps running while RST is high and is preset for one clock on the synchronised falling edge of RST
     - ``lostart`` (start-up with the one-clock preset); release at a baseband peak in the enable bench
     - one-clock preset built; lostart 3 to 6 cycles; enable window rst_peak (fBB = fLO/320, RST released with I at its peak): drain peak 5 mV under the running peak at tt (development run); fixed

   * - C4
     - The bias stability row can pass with a ringing loop, because GR settles back to its old value
     - medium
     - Overshoot is measured on the loop's control node, as a share of its settled change, and the row fails when that change is under 2 mV
     - ``bias`` bench ``overshoot_pct`` at every corner
     - overshoot 0 % at every corner, control-node change 29 to 51 mV; fixed

   * - C5
     - The mismatch bench feeds LO skew to the model twice (window averages across switching edges already contain it)
     - medium
     - Gains are fitted only to current from the middle half of each window, between the measured edges; edge skews are measured at the core's LO inputs and fed separately
     - the fit's tests with a skew alone (the fit returns no gain error, the edge measure the skew); a development run with 10 fF on L2
     - synthetic: +6 ps comes back as 6.0 ps with gains unchanged to 1e-5. On transistors the 10 fF moved path 2's skews by 0.51 and 0.44 ps and still moved two fitted gains by 0.06 %, about 0.1 % per ps through the kickback's recovery, well inside the 2 dB row; fixed

Corners, margins and the drawn core
-----------------------------------

The second design round worked through the margins the first cut lacked (N1 to N7). The LO
generator's second structure was planned and its plan reviewed before design (L1 to L8). The
third (a ring by three on a half-rate clock with full-rate retimers) was built as a development
attempt first, and its plan was reviewed after that first cut (H1 to H6). A pulse former for
a duty set by two rising edges was planned and reviewed before design (D1 to D3), and so was
a set-reset latch with a complementary output (E1 to E5). Figures
name their run; "sign-off run" is `signoff run` on a clean clone, 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result and status

   * - N1
     - The TSPC ring holds its pattern only to 3.1 to 3.2 GHz at ss_hot, 3 to 6 % over the 3 GHz clock against the planned 30 %
     - high
     - Three attempts (``doc/attempts``): a wider ring (about 5 %); a plain shift ring with a half-rate corrector (L1 to L8), which lost its pattern at both ss corners; a ring by three on a half-rate clock with full-rate retimers, which held to 3.3 GHz at both ss corners (its plan reviewed after the first cut, H1 to H6); none taken into the product
     - ``lostart39``, project row ``lo_margin`` (3.9 GHz) at every corner
     - 3 cycles at tt and ff_cold, no correct pattern (999) at ss_hot and ss_cold, sign-off run of 2026-12-20; open, listed in ``signoff/pending`` with three attempts recorded

   * - N2
     - The 1/3 duty is a flop output trimmed at tt by a skewed buffer, so it drifts to 32.7 % at ss_cold and raises 3fLO+3fBB to -41.8 dBc
     - medium
     - Not fixed: formers built from two rising edges of identical flops (lo_margin attempt 2, and ``doc/attempts/lo_duty-1.md`` with its review D1 to D3) left one static stage delay in the duty and moved it more than the trimmed buffer does. At ss_cold a duty moved from 32.9 to 34.2 % changed 3fLO+3fBB by about 1 dB, so the duty does not set that product
     - ``lostart`` duty at every corner; 3fLO+3fBB read from the spec500 and spec50 records
     - duty 33.45 to 33.47 % (tt), 32.97 to 33.38 % (ss_hot), 32.84 to 33.10 % (ss_cold), 33.50 to 33.54 % (ff_cold); 3fLO+3fBB -43.7 dBc at 500 MHz and -41.9 dBc at 50 MHz at ss_cold, the worst corner, extracted core in the spectrum benches, sign-off run of 9663a9e; open, listed (lo_duty_tracking)

   * - N3
     - The pre-driver, sized for 24 um switches, gives 56 ps edges at ss_hot into the 40 um switches
     - medium
     - Last two stages widened to 20/36 um and 44/104 um; the third stage's PMOS at 1.8 times its NMOS
     - ``lostart`` edges at every corner
     - fall and rise 31.5 and 31.3 ps (tt), 46.2 and 45.1 ps (ss_hot), 42.1 and 40.6 ps (ss_cold), 22.8 and 22.5 ps (ff_cold), schematic, sign-off run of 9663a9e (5 ps step limit); fixed at ss_hot, the spread over corners follows the transistors' speed

   * - N4
     - The constant-gm reference gives 1.11 mA a slice device at ss_cold against 1.90 mA at tt, so the wanted tone falls to -1.63 dBm there
     - high
     - Beta multiplier in weak inversion (current as kT/q / R) and 8 % more current at tt, within the 40 mW power limit
     - ``spec500`` wanted tone and power on the extracted core at every corner
     - wanted +1.28, -0.90, -0.54, +2.69 dBm at tt, ss_hot, ss_cold, ff_cold; power 38.3 mW at tt, sign-off run of e28f670; fixed (at least 3.1 dB over the limit)

   * - N5
     - The bias loop's stability was shown only by a step test
     - medium
     - An ``.ac`` loop-break bench by Tian's double injection at VCTRL with the loop's real loads
     - ``make loop`` at every corner
     - loop gain 32.5, 29.6, 33.2, 32.9 dB, unity gain 1.33, 1.00, 1.24, 1.45 MHz, phase margin 70.4, 73.5, 71.0, 71.0 deg at tt, ss_hot, ss_cold, ff_cold with the injection floor (``make loop``, ``signoff sim``, 2026-12-20, schematic; before the floor 26.6, 26.7, 28.5, 18.6 dB and 76.2, 75.8, 76.5, 84.8 deg); fixed

   * - N6
     - The open drains swing above the supply on thin-oxide devices (1.45 V at tt, 1.77 V at ff_cold and 50 MHz in the first cut)
     - high
     - None yet: held against the 1.65 V to which the kit's process specification states the device; a reference holding gm rather than current would cut the current at ff_cold
     - ``make stress`` at every corner and both fLO
     - transconductor VDS 1.748 V at ff_cold and 50 MHz with the 70 ns start (1.754 V from 50 ns, 1.774 V before the injection floor), 1.637 V at ff_cold and 500 MHz, extracted core (``signoff sim``, 2026-12-20); every other figure under 1.65 V; open, listed (device_stress)

   * - N7
     - The blocks were run only at the four locked corners, not at the crossings of process, supply, temperature and passives
     - medium
     - Each block's shortest bench at four crossings; the bias loop's loss of gain at the ff crossings is mended by a floor on the injection current (2.5 reference currents out of every node) and wider injection devices
     - ``make crossed``: bias, loop, combiner, slice and lostart at ss 1.32 V -40 C wcs, ff 1.08 V 85 C bcs, ss 1.08 V 85 C bcs, ff 1.32 V -40 C wcs
     - every row holds at every crossing (bias start-up at most 1.21 us, overshoot at most 3.49 %, combiner image at most -65.0 dBc, LO start-up 3 to 6 cycles); bias loop gain 18.0 dB or more at every crossing, 29.6 dB or more at every locked corner, phase margin 66.5 deg or more (``signoff sim``, 2026-12-20, schematic; the first run gave 4.4 dB and below 0 dB at the two ff crossings); fixed

   * - L1
     - Shift-ring plan: a preset released one clock-to-Q after an edge on a precharged stage-2 node leaves the ring illegal, so the corrector fires forever
     - high
     - The preset acts on the flops' data node and is captured at the next edge like data
     - attempt 2's first cut, ``lostart`` at tt and ff_cold
     - reset preset worked at every corner in the first cut; the design was not taken into the product (N1)

   * - L2
     - Shift-ring plan: RST sampled only on clock edges is lost while the clock is stopped, and recovery from a bad corrector state takes 10 to 11 clocks
     - high
     - RST sets its first synchroniser flop at once; ringrec forces the corrector's flops too
     - attempt 2's ``ringrec`` at tt with the corrector forced to its worst
     - 9 cycles from every forced state at tt; not taken into the product (N1)

   * - L3
     - Shift-ring plan: the preset flop's input carries two gate levels, a full-rate path with logic
     - medium
     - Preset devices driven straight from synchroniser flops through parallel two-transistor stacks
     - attempt 2's netlist
     - built; not taken into the product (N1)

   * - L4
     - Shift-ring plan: edge detectors on the first synchroniser stage go metastable at some clock rate at every corner
     - medium
     - Three-flop synchronisers, edges taken from stages 2 and 3
     - attempt 2's netlist
     - built; not taken into the product (N1)

   * - L5
     - Shift-ring plan: 6 GHz is out of reach at ss_hot for the ring shift and the corrector path
     - medium
     - 3.9 GHz required at every corner; 6 GHz a goal at tt and ff_cold only
     - attempt 2's ``lostart39`` with a 6 GHz clock
     - 6 GHz held only at ff_cold; the stretch row stays pending

   * - L6
     - Shift-ring plan: a stale snapshot fires a correction on the legal ring just after a reset preset
     - low
     - Requests cleared while a reset preset is pending
     - attempt 2's cycle model in the tests of that branch
     - no request after a reset preset in the model; not taken into the product (N1)

   * - L7
     - Shift-ring plan: a 9-transistor TSPC output glitches on edges where it holds 0, notching the pulses and making false requests
     - medium
     - A glitch-free third stage
     - attempt 2's unit benches
     - the glitch-free stages were too slow at ss; not met, and not taken into the product (N1)

   * - L8
     - Shift-ring plan: the duty is not independent of every delay (the former's two paths, the pre-driver, the clock-to-Q of two flops)
     - low
     - The claim was dropped; the duty is measured at every corner
     - ``lostart`` duty at every corner
     - attempt 2 moved the duty by 2 % between tt and ss_hot; see N2

   * - H1
     - Half-rate plan: if the flops' outputs are taken from the precharged stage-2 node, the half-rate clock is low only every other ck-high half and the ring sticks at 011
     - high (plan wording)
     - The plan names the nodes: every output is the static link inverter after stage 3 (QB); attempt 3's netlist does so
     - attempt 3's development runs at 3.9 GHz
     - half-rate clocks 244 ps high and 269 ps low of 512 ps at ss_hot; ring by three rotated at every corner with a 3.9 GHz clock; not taken into the product (N1)

   * - H2
     - Half-rate plan: retimers catch the copies' and the ring's data on different edges when the retimer clock delay falls between their two arrival times, which gives a three-phase LO
     - high
     - Retimer clock delay set below both arrival times less the hold time, and the two arrivals equalised; the windows benched at 3.0 to 3.9 GHz at every corner (lower clock rates not run)
     - attempt 3's development runs at 3.0 to 3.9 GHz
     - met to 3.3 GHz at ss_hot and ss_cold; at 3.5 GHz at ss_hot one phase was 36.2 %, and above it the delayed clock collapsed; not met (N1, ``doc/attempts/lo_margin-3.md``)

   * - H3
     - Half-rate plan: a preset written as forcing the stage-1 nodes to 011 loads 100 through the inverting stage 1, and TSPC synchronisers do not regenerate, so a marginal release gives a late or mixed preset
     - high
     - The preset drives E0's stage-1 node high and those of E1 and E2 low, so the flops load 011; regenerating synchroniser flops not built
     - attempt 3's development runs, reset 4.5 clocks after the clock starts
     - 7 to 9 cycles at 3 GHz at every corner, against 10; release phases other than one not run; not taken into the product (N1)

   * - H4
     - Half-rate plan: the divide-by-two is itself a loop that closes within one fast clock, with 128 ps phases at 3.9 GHz and no budget given
     - medium
     - Divider loop kept to QB and its own stage 1, stage-2 and stage-3 devices widened, buffers on the link output
     - attempt 3's development runs at 3.9 GHz, ss_hot and ss_cold
     - divider held at 3.9 GHz at both ss corners (59 and 61 ps setup slack); not taken into the product (N1)

   * - H5
     - Half-rate plan: an RTL model of an unreset divider gives X forever in a reset test
     - low
     - None: lo_gen has no RTL model; the divider's phase does not matter to the pattern
     - none
     - no action; the finding would apply to a behavioural model only

   * - H6
     - Half-rate plan: the 1 GHz stretch row needs a 6 GHz clock, 83 ps divider half-periods
     - low
     - None: the stretch row stays pending
     - ``spec1g``
     - not met at ss corners with the product's ring; stretch_spur_1g stays pending

   * - D1
     - Two-edge former plan: the pulse start passes the flop's link inverter and the end does not, a difference of parity that sizing can trim at one corner only; centred at tt, the review's circuit gave 32.52 to 33.27 % over the corners
     - medium
     - None in the product: the former was not taken, the trimmed buffer stays
     - development runs of ``doc/attempts/lo_duty-1.md``, lostart fixture at 3 GHz, every corner
     - untrimmed formers gave 30.01 to 32.00 % (A = qk) and 31.31 to 33.03 % (A from qbk) against 32.81 to 33.52 % for the present buffer; open, listed (lo_duty_tracking)

   * - D2
     - Two-edge former plan: the NAND's slow rise from qb(k+2) lets the fall of qk take part in the end of the pulse, so the flop fed from the NOR, near its setup limit at ss, gives one path a duty about 2 % off the others
     - high
     - None in the product: the former was not taken
     - development runs of ``doc/attempts/lo_duty-1.md`` at ss_hot; the fix (no pull-up from qk) tried in ``doc/attempts/lo_duty-2.md``
     - pulses starting or ending on flop 0 moved by 15 to 19 ps (skew 20.4 ps) with the second former of attempt 1; attempt 2, centred at tt, spanned 33.31 to 35.02 % over the corners; neither taken

   * - D3
     - Two-edge former plan: each QB node gains a NAND input, and QB's rise is in the ring's critical loop; the review's circuit lost 2.5 to 3 % of its top clock at ss_hot
     - high
     - None in the product: the former was not taken, QB keeps its load
     - the review's own runs at ss_hot; not run on the product's ring
     - no action, the product's ring is unchanged

   * - E1
     - Latch former plan: the true output chain is drawn from Ck, which is low while the latch is set, so two inverters give an inverted pulse; the review's circuit as worded gave a 64.4 % high time and no correct pattern at tt
     - high
     - Plan error: the true chain is driven from Tk and the dummy's chain from Ck; every later run of the attempt takes this fix
     - the review's run at tt of the plan as worded, lostart fixture at 3 GHz, schematic
     - 64.43 to 64.51 % at the former output, start-up 999; fixed in the attempt, which was not taken (``doc/attempts/lo_duty-3.md``)

   * - E2
     - Latch former plan: the latch's crossing is symmetric, but Tk alone rises one NOR pull-up after Ck falls (80 ps at tt, 128 ps at ss_hot), and the cross-coupled pairs leave part of it in the single-ended output
     - high
     - None in the product: the former was not taken, the trimmed buffer stays; a single-ended node keeps its own pull-up and pull-down whatever drives it
     - the review's runs and our run at xc = 6 (``signoff sim``, development bench, 2026-12-20), lostart fixture at 3 GHz, every corner, schematic
     - switch-gate duty 30.16 to 32.22 % (xc = 1), 32.31 to 33.06 % (xc = 3), 32.39 to 33.10 % (xc = 6) against 33.20 to 33.73 % for the present buffer; open, listed (lo_duty_tracking) with three attempts

   * - E3
     - Latch former plan: the complement chain repeats the output node at fLO; lo_gen at tt rises from 3.84 mW to 4.82 mW (xc = 1) and 6.35 mW (xc = 6), against 1.7 mW left in the 40 mW power limit
     - medium
     - None: the former was not taken
     - the review's runs at tt, lostart fixture at 3 GHz, schematic
     - lo_gen power as stated; no action in the product

   * - E4
     - Latch former plan: a small recovery NMOS loses against the NOR's series PMOS; 0.7 um and below never reset the latch at any corner, and with 0.5 um start-up takes exactly 10 cycles at ss_hot
     - medium
     - None in the product; the attempt's later runs used 1 um recovery devices
     - the review's one-latch test at every corner and its lostart runs at ss_hot with reset released after 4 to 9 clocks, schematic
     - with 1 um, start-up 4, 8, 8, 3 cycles at tt, ss_hot, ss_cold, ff_cold against 3, 6, 6, 3 today; no action in the product

   * - E5
     - Latch former plan: each pulse ends on another flop's rising edge, so flop 0's rising edge, 5 ps late at ss_hot (303.2 against 297.8 to 299.3 ps after the clock), shortens pulse 0 and lengthens pulse 4
     - low
     - None: the former was not taken
     - the review's runs at ss_hot, lostart fixture at 3 GHz, schematic
     - former output spread 0.67 % over the phases at ss_hot, against 0.40 % for the present buffer; no action


The model
---------

The model and the mismatch fit were built to the plan as fixed by F4 and F5 of the review of
the remaining plan. The worst product's mechanism and the settling on the extracted core were
found on the way (M1, M2).

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result and status

   * - F4
     - The mc fit's gains already hold the combiner's node errors and lostart's per-phase edges; fed to the model again they move a -56 dBc image by +2.6 to -3.8 dB
     - high
     - In the agreement run every per-node and per-path term comes from the fit; the combiner is nominal and the common duty and edges are the mean of the same record. Only ``combmodel`` feeds node gains
     - test: one node error as a node gain and through the fit gives the same image within 0.1 dB; ``mc`` 8 samples
     - test passes; model_err_db at most 1.84 dB in the mismatch run (``signoff sim``, 2026-12-20); fixed

   * - F5
     - Two adjacent paths conduct in every window, so six pair sums of rank 5 cannot give one path's gain; a test expecting a plant back exactly fails
     - medium
     - The fit solves for the pair sums and takes the minimum-norm split; tests expect the 5/6 and 1/6 pattern
     - tests: one-device plant gives exactly 5/6 and 1/6; the pair sums and the image and feedthrough phasors equal the planted ones
     - tests pass; fixed

   * - M1
     - 3fLO+3fBB, the worst product at three corners (-41.9 dBc at ss_cold and 50 MHz), has no mechanism in a static model, and no circuit change lowered it
     - medium
     - Found: the six paths' even-order common-mode current ripples the drains' open common mode (11 to 31 mV at 2fLO), which with the differential swing acts back on the conducting devices. The model leaves this drain term out. Off-chip common-mode termination (+8 dB) or an on-chip damper (+3.6 to 4.1 dB for 1.4 dB of wanted level) would lower it; the damper is later work
     - quasi-static and six-path development runs (design notes, section What sets 3fLO+3fBB), 2026-12-20
     - drains held at the supply: -66.7 dBc against -48.6 with the load; recorded common-mode ripple alone on the drains: -54.1 dBc; open, the row is met (worst -41.9 dBc against -35)

   * - M2
     - Settling had not been shown on the extracted core with the present bias; at 50 MHz two periods from 50 ns differ by -57.2 dBc against -60 dBc
     - low
     - The 50 MHz benches record from 70 ns; the difference sat in bins 0 to 5 and the worst product agreed to 0.001 dB
     - ``make settling`` on the extracted core, tt
     - -65.0 dBc at 500 MHz (from 50 ns) and -65.2 dBc at 50 MHz (from 70 ns), 2026-12-20; fixed

   * - M3
     - With clock_monitor and gates_low in the netlist every device draws a new mismatch sample, and two samples' images nearly cancel (-70.6 and -68.4 dBc); the model misses them by 3.9 and 4.4 dB
     - medium
     - None yet: the model's error phasor is about -72 to -76 dBc; the switch-gate edges of each slice's own final inverter are the first candidate
     - ``mc``, 8 samples, row model_agreement
     - 0.13 to 1.91 dB in six samples, 3.86 and 4.36 dB in samples 1 and 2, sign-off run of 3943967 (2026-12-21); open, listed in ``signoff/pending``


The controller, the clock-loss detector and the enable bench
------------------------------------------------------------

The controller was built to the plan as fixed by F1 to F3 of the review of the remaining plan.
The plan of its analog side (the top's split, the clock monitor with its detector, gates_low,
the enable bench) was reviewed before design by one reviewer given only the specification and
that plan, who worked cases by hand and in small ngspice decks (K1 to K6). Figures are
``signoff sim`` runs of 2026-12-21 unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 22 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result and status

   * - F1
     - An EN-off count of LO cycles covering the ramp at 1 GHz (about 4200 clock cycles) cannot be benched, and a 10-bit counter misses the 1.0 ns flow
     - high
     - The sequence ends on bias_gen's flag gates_low, synchronised by the controller; no count. The slow analog paths are shown in the bias bench, the whole IP only in short windows of the enable bench
     - ``bias`` bench at every corner (gates_low, gate DC on EN rising and on restart, detector trip and release); ``enable`` bench; ``flow``
     - see K3 to K5 below and the rows gates_low_current, clock_loss_trip, clock_loss_release, gate_restart_overshoot, enable_drain_peak; flow setup slack 0.30 ns and hold slack 0.12 ns at 1.0 ns (``make ctrl``); fixed

   * - F2
     - The controller's gate-level netlist raises the cost of every whole-IP run
     - medium
     - The smallest flag controller: six flops, 23 cells, 262 transistors after the flow. Its netlist runs in spec500, lostart, lostart39, ringrec and the enable bench; where EN is high for a whole run (spec50, spec1g, mc and the make targets) the benches run ``pohx6_analog`` with drv_en and bias_en on the EN pin
     - spec500 at every corner with the netlist; ``doc/ci-minutes.md``
     - spec500 took 50.8 CPU minutes over the four corners in the sign-off run of fe48456 against 31.6 without the controller (a216fb1); the sign-off run of 3943967 took 373 CPU minutes and 62 minutes on 8 cores in all (``doc/ci-minutes.md``); open, over the 150 CPU-minute plan, listed (ci_cpu_minutes)

   * - F3
     - With the flag, a reset while the gates are still low ends the restarted EN-off sequence before EN is seen, and pulses resume at clocks 14 to 20
     - high
     - RST clears the flag synchroniser, which is one flop deeper than EN's, and never clears the EN synchroniser
     - logic bench case "EN high through reset, flag high"; ``lostart``, ``lostart39`` and ``ringrec`` with the controller and gates_low tied high
     - logic bench 0 failures; lostart 3 cycles at tt with the controller (development run); fixed

   * - K1
     - In the operating point the clock is static, so one clock-loss integrator sits charged and every bench that starts running would start with the bias off
     - high
     - Every running start sets both integrators to 0 V by ``.ic`` (``benches/dut_held.inc``, ``benches/dut_ctrl.inc``) and the ramp to its running level; the enable bench reads every ``.ic`` node back at t = 0 and fails on a miss
     - spec500, spec50 and the enable bench at every corner
     - spec500 at tt with the controller: +1.28 dBm and -50.1 dBc, as before; every ``.ic`` of the enable bench read back within 0.001 mV; fixed

   * - K2
     - A power-up with no clock enables the bias while the ring and the pre-driver latches sit frozen (say 111000), and the clock's start then cuts one path's current: about 3 V of drain spike
     - high
     - The integrators' capacitors sit to VDD, so they power up tripped and the bias stays off until both clock levels are seen
     - ``bias`` scene 3 (supply ramp, clock 2 us later), row bias_off_without_clock; enable window late_clock (ring 111000, en_sync high, clock late)
     - gate before the clock 0.028 to 0.061 V at the four corners; late_clock drain peak 1.21 V at tt, 394 mV under the running peak; fixed

   * - K3
     - A gates_low flag left from before a bias start lets drv_en fall three clocks after EN falls while the gates are still rising: 1.4 mA a side cut and 1.96 V at the drain at tt
     - medium
     - The flag synchroniser is held clear while en_sync is high, and gates_low is the enable ramp near its top NORed with the bias enable, so it falls within 0.3 ns of the bias being enabled
     - logic bench (4428 failures on the RTL without the clear, 0 with it); ``bias`` figures low_fall_ns
     - gates_low falls 0.16 to 0.27 ns after the bias enable rises, gates unchanged by then; fixed

   * - K4
     - The switch-off spike is about 0.55 V/mA of choke current at 50 MHz and 1.3 to 1.4 V/mA at 500 MHz, so a trip set in volts that passes at 50 MHz fails at 500 MHz
     - medium
     - The trip is set by the path current: 16 um sinks hold the gates at 0.03 to 0.06 V, and gates_low rises only when the ramp is near its top; the enable bench has EN-off windows at 50 and 500 MHz
     - row gates_low_current (at most 0.1 mA a side at the gate DC + 0.13 V); enable windows en_off_50m and en_off_500m
     - 0.001 to 0.058 mA a side at the four corners; EN-off drain peaks 1.21 V (50 MHz) and 1.25 V (500 MHz) at tt, 394 and 350 mV under the running peak; fixed

   * - K5
     - The enable bench's windows cost about 125 CPU s each at 50 MHz, 2.5 times the 20 CPU-minute aim
     - medium
     - Windows of 8 to 40 ns started by ``.ic`` on the bias nodes, the controller's latches, the ring and the synchronisers; the bias states come from clockless runs of the bias circuit (10 s); events with one start state share a window
     - ``enable`` CPU figures at every corner; ``doc/ci-minutes.md``
     - 25.0 CPU minutes over the four corners in the sign-off run of 3943967; open, 5 minutes over the aim, listed under ci_cpu_minutes

   * - K6
     - A preset into 011000 gives the controller's clock a 167 ps low phase at fLO 1 GHz, against the slow Liberty's 0.214 ns minimum pulse; drv_en rises three clocks after EN, not two; bias_en is unknown until two clocks have passed
     - low
     - At a reset release every flop but flag_meta already holds its reset value, so a short clock pulse there changes nothing; the logic bench expects two clocks for bias_en and three for drv_en; the reset test clocks during reset, as the ring runs during reset
     - logic bench and reset test
     - 0 failures, 0 unknown outputs; no fix needed for the runt
