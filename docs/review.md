# Design review

The plan was reviewed twice before design work. The first round (R1 to R11) worked concrete
cases through the plan; the second (C1 to C5) added cases found by reading the plan and the
specification. Each line names the test or run that answers the finding and what that run
gave. Figures are schematic simulations; the run is named in the line.

| Id | Failing case | Severity | Fix | Test or run | Result | Status |
|---|---|---|---|---|---|---|
| R1 | The TSPC ring sticks at 000000 or 111111 when its dynamic nodes decay before the clock starts, and a watchdog clocked by P0 deadlocks | high | D0 = NOR(P1, P2, P3) makes the ring self-correcting; no watchdog | `ringrec` bench, forced states 000000, 111111, 101010, 100000 and a clock starting 1 us after RST falls; project row `ring_recovery` | worst 5 cycles (tt, ff_cold) and 6 (ss_hot, ss_cold) against 10, sign-off run | fixed |
| R2 | A resistive bias weight leaves no room for the gate DC at 1.08 V, -40 C | high | The replica loop in bias_gen injects matched currents into the six gate nodes and GR | `bias` bench gate DC at every corner; `spec500` wanted tone at ss_cold | gate DC 0.657, 0.704, 0.652, 0.618 V at tt, ss_hot, ss_cold, ff_cold; spec500 wanted -1.63 dBm at ss_cold | fixed; the path current still falls at the ss corners (1.11 mA a slice device at ss_cold against 1.90 mA at tt) |
| R3 | Make-up from the opposite I leg loads the I legs 31 % harder than the Q legs (-39 dBc image) | high | Nodes 0 and 180 take make-up from both Q legs; every leg carries 2.049 units | `combiner` bench at every corner: leg spread and image sequence; project row `combiner_image` | leg-load spread 0.004 to 0.018 %, image -64.4 to -65.6 dBc at every corner | fixed |
| R4 | An EN synchroniser at the LO rate delays start-up past 10 cycles, and one shared drv_en cuts pulses | high | EN is synchronised by two TSPC stages on the fast clock and never cleared by RST; each lo_drv latches its enable while its own phase is low | `lostart` with EN high through reset at every corner; the enable bench (with the controller) | 3 cycles at tt and ff_cold, 6 at ss_hot and ss_cold, at every release phase | open: the enable bench comes with the controller |
| R5 | The output-level chain is 4 to 6 dB optimistic (gate kickback, output resistance) | high | Both losses budgeted; the slice bench closes the chain; transconductors and switches widened | `make slice` at 50 and 500 MHz; `spec500` wanted tone at every corner | chain -0.80 dBm at 500 MHz and +1.95 dBm at 50 MHz (tt); whole IP +0.29 and +1.68 dBm at tt, worst -1.63 dBm at ss_cold (2.4 dB over the limit) | fixed |
| R6 | Opening every switch while the chokes carry current kicks the drains by volts | high | On EN falling the gate bias ramps below threshold over >= 200 ns; RST never gates the drivers or the bias | `bias` bench `ramp_ns` at every corner; the enable bench (drain peak within 50 mV of the running peak) | ramp 336 to 682 ns at the four corners | open: the enable bench and the controller's count come later |
| R7 | LO feedthrough is set by the A/B offset, not by gain | medium | Path device W*L = 19.2 um2 (three slices of 32 x 0.2 um); injection offsets below that | `mc` prints `loft_dbc` for each of 8 samples | loft_dbc -45.2 to -53.0 dBc over the 8 samples, power mean -48.1 dBc | fixed |
| R8 | Six shared gate and LO nets inside the core force a redraw for 18 paths | medium | pu_core has 18 LO and 18 gate inputs, MB of slice s on G(s+9); six-path mode ties them at the top | `core_skew` on the extracted core | not run: the core is not drawn yet | open |
| R9 | The sign-off run exceeds CI's time | medium | Spectrum benches start in their running state and record one period; faults aim at short benches | docs/ci-minutes.md, measured on the whole run | 67 CPU minutes and 9.6 minutes on 8 cores for the whole `.ci/run` on a clean clone, fault included (the CI minutes table) | fixed |
| R10 | Freezing the dynamic ring for a static mismatch bench reads wrong states | medium | The clock keeps running; per-path errors are fitted from window averages | `mc` bench (fit and model come with the model) | not built | open |
| R11 | A wrong flop preset self-corrects and passes lostart; a combiner fault on the mismatch row reruns eight long samples | low | The ring fault is a wrong NOR tap; the combiner fault is caught by the combiner bench | `[[fault]]` ring_nor_tap on `lo_startup` | ring_nor_tap caught by lo_startup: 999 cycles at every corner and release phase | fixed for the ring; the combiner fault comes with the model |
| C1 | RST during the EN-off sequence resets the controller to drv_en = EN = 0, so all switches open while the chokes still carry current | high | RST sets drv_en = 1 with a full count, which then runs down after release if EN is low; RST pulses during the EN-off ramp in the enable bench | the controller's logic bench and the enable bench | not built | open: rule in the controller's description |
| C2 | With no clock the dynamic ring drifts to all-low (every switch open at full bias) or all-high | high | Keepers on the ring nodes and a clock-loss detector holding bias_en low | enable bench: drain peak after a long stop at 85 C and after a late clock start | keepers on every dynamic ring node; the state held for 1 us with the clock stopped at ss_hot and ff_cold in a development run, not a bench; no clock-loss detector | open |
| C3 | Holding the ring in preset while RST is high charges the chokes with baseband current, which kicks the drains at release | medium | The ring keeps running while RST is high and is preset for one clock on the synchronised falling edge of RST | `lostart` (start-up with the one-clock preset); release at a baseband peak in the enable bench | one-clock preset built; lostart 3 to 6 cycles | fixed in the circuit; the release test at a baseband peak comes with the enable bench |
| C4 | The bias stability row can pass with a ringing loop, because GR settles back to its old value | medium | Overshoot is measured on the loop's control node, as a share of its settled change, and the row fails when that change is under 2 mV | `bias` bench `overshoot_pct` at every corner | overshoot 0 % at every corner, control-node change 29 to 51 mV | fixed |
| C5 | The mismatch bench feeds LO skew to the model twice (window averages across switching edges already contain it) | medium | Fit gains only to current from the middle of each window, clear of the edges; feed edge skews separately; test with skew alone | the model's extraction test | not built | open: rule in the mc bench's description |
