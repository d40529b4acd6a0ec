bias: bb_combiner, bias_gen, gates_low and clock_monitor with the path gate loads; start-up, enable ramp, CM step, clock loss

* SCENE, SET BY ALTERPARAM: 1 POWER-UP AND ENABLE, 2 CLOCK STOPS, 3 POWER-UP WITHOUT CLOCK
.param scene=1
.param ramped={scene==2 ? 0 : 1}

* SUPPLIES, 0 TO VDD IN 1 US EXCEPT IN SCENE 2
* bias generator, clock monitor with gates_low, and the bench's ring buffer on their own sources
VDD vdd 0 PWL(0 {(1-ramped)*vdd} 1u {vdd})
VMON monitor_supply 0 PWL(0 {(1-ramped)*vdd} 1u {vdd})
VRING ring_supply 0 PWL(0 {(1-ramped)*vdd} 1u {vdd})
* path drains and switch gates on their own source, to read the path current
VLOAD drain_supply 0 PWL(0 {(1-ramped)*vdd} 1u {vdd})

* CONTROLLER'S BIAS_EN: HIGH WITH THE SUPPLY; IN SCENE 1 LOW AT 3 US, HIGH AT 4.4 US
.param enable_gap={scene==1 ? 0 : 1}
VEN enable_source 0 PWL(0 {(1-ramped)*vdd} 1u {vdd} 3u {vdd} 3.0001u {enable_gap*vdd} 4.4u {enable_gap*vdd} 4.4001u {vdd})
REN enable_source bias_en 1k

* BASEBAND LEGS AT 0.6 V CM, 20 MV CM STEP AT 6.4 US IN SCENE 1
.param cm_step={scene==1 ? 0.62 : 0.6}
VIP source_ip 0 PWL(0 0.6 6.4u 0.6 6.401u {cm_step})
VIN source_in 0 PWL(0 0.6 6.4u 0.6 6.401u {cm_step})
VQP source_qp 0 PWL(0 0.6 6.4u 0.6 6.401u {cm_step})
VQN source_qn 0 PWL(0 0.6 6.4u 0.6 6.401u {cm_step})
RIP source_ip bbip 200
RIN source_in bbin 200
RQP source_qp bbqp 200
RQN source_qn bbqn 200

* RING OUTPUT P0: PULSE TRAINS IN SERIES
* Scene 2 stops low at 0.1 us, restarts at 2.1 us, stops high at 4.16 us and restarts at
* 14.16 us; scene 3 starts at 2 us. The trains run at 50 MHz with 1/3 duty around every stop
* and restart. Between them a 2.5 MHz clock of 50 % duty keeps the detector released (200 ns
* halves against a trip of 350 ns or more), because every 50 MHz microsecond costs more than
* 10 CPU seconds here. A train that a scene does not use starts at 1 s.
.param fast=20n
.param slow=400n
.param off=1
.param start_a={scene==2 ? 0 : off}
.param start_b={scene==2 ? 2.1u : (scene==3 ? 2u : off)}
.param start_k={scene==1 ? 0 : (scene==2 ? 2.2u : 2.1u)}
.param count_k={scene==1 ? 19 : 5}
.param start_d={scene==2 ? 4.1u : off}
.param start_e={scene==2 ? 14.16u : off}
.param hold={scene==2 ? 1 : 0}
VA q0 q0_b PULSE(0 {vdd} {start_a} 30p 30p {fast/3-30p} {fast} 5)
VB q0_b q0_k PULSE(0 {vdd} {start_b} 30p 30p {fast/3-30p} {fast} 3)
VK q0_k q0_d PULSE(0 {vdd} {start_k} 30p 30p {slow/2-30p} {slow} {count_k})
VD q0_d q0_e PULSE(0 {vdd} {start_d} 30p 30p {fast/3-30p} {fast} 3)
VE q0_e q0_h PULSE(0 {vdd} {start_e} 30p 30p {fast/3-30p} {fast} 3)
* scene 2 holds P0 high from where train D's fourth pulse would rise to train E's first
VH q0_h 0 PWL(0 0 4.16u 0 4.16003u {hold*vdd} 14.16u {hold*vdd} 14.16003u 0)
* a copy of the ring's output buffer (lo_gen_buf) gives the edges and the source resistance
XRB0 ring_supply 0 q0 p0 ring_buffer
.subckt ring_buffer VDD VSS A Y
XM1 mid A VSS VSS sg13_lv_nmos w=0.92u l=0.13u ng=1 as=0.3128p ad=0.3128p ps=2.52u pd=2.52u
XM2 mid A VDD VDD sg13_lv_pmos w=2.17u l=0.13u ng=1 as=0.7378p ad=0.7378p ps=5.02u pd=5.02u
XM3 Y mid VSS VSS sg13_lv_nmos w=3.22u l=0.13u ng=1 as=1.0948p ad=1.0948p ps=7.12u pd=7.12u
XM4 Y mid VDD VDD sg13_lv_pmos w=4.78u l=0.13u ng=1 as=1.6252p ad=1.6252p ps=10.24u pd=10.24u
.ends ring_buffer
* P0's pre-driver input (lo_drv's six input gates) and its wire
XPI0 0 p0 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XPI1 ring_supply p0 ring_supply ring_supply sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
CW_P0 p0 0 10f
* P1 to P5 held low: their inverters are dummies and reach nothing that the bench reads

* CLOCK MONITOR AND GATES_LOW
XMON monitor_supply 0 p0 0 0 0 0 0 bias_en ck bias_gated clock_monitor
* six flop clock pins of 3 fF (typical Liberty) and 20 fF of wire
CW_CK ck 0 38f
XLOW monitor_supply 0 ramp bias_gated low gates_low
* one flop input and its wire
CW_LOW low 0 10f

XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 bias_gated injectr inject0 inject1 inject2 inject3 inject4 inject5 ramp bias_gen

* INJECTED CURRENTS
VJR injectr gr 0
VJ0 inject0 g0 0
VJ1 inject1 g1 0
VJ2 inject2 g2 0
VJ3 inject3 g3 0
VJ4 inject4 g4 0
VJ5 inject5 g5 0

* GATE LOADS: PER NODE SIX TRANSCONDUCTORS WITH THEIR SWITCHES HELD ON
* one instance of six (m=6) per node: the corners have no mismatch, and it halves the run time
.subckt path_pair drain gate switch VSS mult=1
XM drain gate source VSS sg13_lv_nmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u m={mult}
XS source switch VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u m={mult}
.ends path_pair
XL0 drain_supply g0 drain_supply 0 path_pair mult=6
XL1 drain_supply g1 drain_supply 0 path_pair mult=6
XL2 drain_supply g2 drain_supply 0 path_pair mult=6
XL3 drain_supply g3 drain_supply 0 path_pair mult=6
XL4 drain_supply g4 drain_supply 0 path_pair mult=6
XL5 drain_supply g5 drain_supply 0 path_pair mult=6

* PROBE: ONE PATH PAIR AT THE HIGHEST GATE PLUS THE 0.13 V BASEBAND PEAK
BPEAK peak_gate 0 V = max(max(max(v(g0), v(g1)), max(v(g2), v(g3))), max(v(g4), v(g5))) + 0.13
VPROBE probe_supply 0 PWL(0 {(1-ramped)*vdd} 1u {vdd})
XPROBE probe_supply peak_gate probe_supply 0 path_pair

* INTEGRATORS AND RAMP AT THEIR RUNNING VALUES: THE OPERATING POINT HOLDS CK STILL
.ic v(xmon.stuck_low)=0 v(xmon.stuck_high)=0 v(ramp)=0

.control
save v(vdd) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gr) v(xbias.vctrl) v(xbias.drain) v(ramp) i(vdd) i(VLOAD) i(vjr) i(vj0) i(vj1) i(vj2) i(vj3) i(vj4) i(vj5)
+ v(ck) v(bias_gated) v(low) v(peak_gate) v(xmon.stuck_low) i(VPROBE)

* SCENE 1
tran 1n 7.4u 0 5n
let gate = (v(g0)+v(g1)+v(g2)+v(g3)+v(g4)+v(g5))/6
let path_current = -i(VLOAD)
let vctrl = v(xbias.vctrl)
let failed = 0

* SETTLED STATE, JUST BEFORE THE CM STEP
let settled_current = -1
meas tran settled_current find path_current at=6.39u
if settled_current le 0
  let failed = 1
end
let deviation = abs(path_current - settled_current)/settled_current

* START-UP AFTER THE SUPPLY RAMP (ENDS 1 US)
let deviation_at_start = -1
let deviation_end_supply = -1
let deviation_peak_supply = -1
meas tran deviation_at_start find deviation at=1u
meas tran deviation_end_supply find deviation at=2.99u
meas tran deviation_peak_supply max deviation from=1u to=2.99u
let t_supply = -1
* not settled inside the window: 999 so the row fails
if deviation_end_supply ge 0.02
  let t_supply = 1u + 999e-6
else
  if deviation_peak_supply lt 0.02
    let t_supply = 1u
  else
    meas tran t_supply when deviation=0.02 fall=last from=1u to=2.99u
  end
end
if t_supply lt 0
  let failed = 1
end
let supply_us = (t_supply - 1u)*1e6

* START-UP AFTER BIAS_EN RISES (4.4 US)
let deviation_end_enable = -1
let deviation_peak_enable = -1
meas tran deviation_end_enable find deviation at=6.35u
meas tran deviation_peak_enable max deviation from=4.4u to=6.35u
let t_enable = -1
if deviation_end_enable ge 0.02
  let t_enable = 4.4u + 999e-6
else
  if deviation_peak_enable lt 0.02
    let t_enable = 4.4u
  else
    meas tran t_enable when deviation=0.02 fall=last from=4.4u to=6.35u
  end
end
if t_enable lt 0
  let failed = 1
end
let enable_us = (t_enable - 4.4u)*1e6
let start = supply_us
if enable_us gt supply_us
  let start = enable_us
end

* RAMP ON BIAS_EN FALLING (3 US)
let gate_on = -1
let gate_off = -1
meas tran gate_on find gate at=2.99u
meas tran gate_off find gate at=4.39u
let level90 = gate_off + 0.9*(gate_on - gate_off)
let level10 = gate_off + 0.1*(gate_on - gate_off)
let t90 = -1
let t10 = -1
meas tran t90 when gate=level90 fall=1 from=3u to=4.39u
meas tran t10 when gate=level10 fall=1 from=3u to=4.39u
if t90 lt 0
  let failed = 1
end
if t10 lt 0
  let failed = 1
end
let ramp_time = (t10 - t90)*1e9
let off_current = -1
let bias_off_current = -1
meas tran off_current find path_current at=4.39u
meas tran bias_off_current find i(vdd) at=4.39u

* CONTROL NODE AFTER THE 20 MV CM STEP (6.4 US)
let control_before = -1
let control_after = -1
let control_max = -1
let control_min = -1
let control_late = -1
meas tran control_before find vctrl at=6.39u
meas tran control_after find vctrl at=7.39u
meas tran control_late find vctrl at=7.2u
meas tran control_max max vctrl from=6.4u to=7.39u
meas tran control_min min vctrl from=6.4u to=7.39u
if control_before lt 0
  let failed = 1
end
if control_min lt 0
  let failed = 1
end
let change = control_after - control_before
let overshoot = 999
if abs(change) ge 2m
  if change gt 0
    let overshoot = (control_max - control_after)/change*100
  else
    let overshoot = (control_after - control_min)/(-change)*100
  end
  if overshoot lt 0
    let overshoot = 0
  end
end
let change_mv = change*1e3
let late_mv = (control_after - control_late)*1e3

* OPERATING POINT, SETTLED
let settled_gate = -1
let settled_gr = -1
let settled_drain = -1
let settled_vdd = -1
let settled_vctrl = -1
let bias_current = -1
meas tran settled_gate find gate at=6.39u
if settled_gate lt 0
  let failed = 1
end
meas tran settled_gr find v(gr) at=6.39u
meas tran settled_drain find v(xbias.drain) at=6.39u
meas tran settled_vdd find v(vdd) at=6.39u
meas tran settled_vctrl find vctrl at=6.39u
meas tran bias_current find i(vdd) at=6.39u
let injected = vector(7)
let k = 0
foreach node vjr vj0 vj1 vj2 vj3 vj4 vj5
  let injected[k] = -1
  let one_node = -1
  meas tran one_node find i($node) at=6.39u
  let injected[k] = one_node
  let k = k + 1
end
let gate_levels = vector(6)
let k = 0
foreach node g0 g1 g2 g3 g4 g5
  let one_node = -1
  meas tran one_node find v($node) at=6.39u
  let gate_levels[k] = one_node
  let k = k + 1
end
let gate_spread_mv = (vecmax(gate_levels) - vecmin(gate_levels))*1e3
let inject_ua = mean(injected)*1e6
let inject_spread_ua = (vecmax(injected) - vecmin(injected))*1e6
let bias_ua = -bias_current*1e6
let bias_off_ua = -bias_off_current*1e6
let path_ma = settled_current/36*1e3
let path_off_ua = off_current/36*1e6
let drain_below_vdd_mv = (settled_vdd - settled_drain)*1e3
let gate_off_v = gate_off


* GATES_LOW ON BIAS_EN FALLING (3 US)
* LOW's rise, or the end of the window if it never rises
let half = settled_vdd/2
let t_low = 4.39u
let low_rise_ns = 999
let low_high = -1
meas tran low_high max v(low) from=3u to=4.39u
if low_high gt half
  meas tran t_low when v(low)=half rise=1 from=3u to=4.39u
  let low_rise_ns = (t_low - 3u)*1e9
end
let peak_at_low = -1
let loads_at_low = -1
let probe_at_low = -1
let ramp_at_low = -1
meas tran peak_at_low find v(peak_gate) at=$&t_low
meas tran loads_at_low find path_current at=$&t_low
meas tran probe_at_low find i(VPROBE) at=$&t_low
meas tran ramp_at_low find v(ramp) at=$&t_low
if peak_at_low lt 0
  let failed = 1
end
if ramp_at_low lt 0
  let failed = 1
end
let low_gate_peak_v = peak_at_low
let low_loads_side_ma = loads_at_low/2*1e3
let low_peak_side_ma = -probe_at_low*18*1e3
let low_ramp_pct = ramp_at_low/settled_vdd*100

* GATES_LOW ON BIAS_EN RISING (4.4 US): LOW FALLS BEFORE THE GATES RISE
let t_low_fall = -1
let gate_at_fall = -1
let low_fall_ns = 999
let low_fall_gate_rise_mv = 999
if low_high gt half
  meas tran t_low_fall when v(low)=half fall=1 from=4.4u to=6.35u
  meas tran gate_at_fall find gate at=$&t_low_fall
  let low_fall_ns = (t_low_fall - 4.4u)*1e9
  let low_fall_gate_rise_mv = (gate_at_fall - gate_off)*1e3
end

* GATE DC ON BIAS_EN RISING
let gate_peak_enable = -1
meas tran gate_peak_enable max gate from=4.4u to=6.39u
let gate_overshoot_enable_pct = (gate_peak_enable - settled_gate)/settled_gate*100
if gate_overshoot_enable_pct lt 0
  let gate_overshoot_enable_pct = 0
end

if failed eq 0
  echo "start_us = $&start"
  echo "supply_start_us = $&supply_us"
  echo "enable_start_us = $&enable_us"
  echo "overshoot_pct = $&overshoot"
  echo "vctrl_change_mv = $&change_mv"
  echo "vctrl_drift_last_200ns_mv = $&late_mv"
  echo "ramp_ns = $&ramp_time"
  echo "gate_off_v = $&gate_off_v"
  echo "path_off_ua = $&path_off_ua"
  echo "gate_dc = $&settled_gate"
  echo "gr_dc = $&settled_gr"
  echo "vctrl_dc = $&settled_vctrl"
  echo "replica_drain_v = $&settled_drain"
  echo "replica_drain_below_vdd_mv = $&drain_below_vdd_mv"
  echo "path_ma = $&path_ma"
  echo "inject_ua = $&inject_ua"
  echo "inject_spread_ua = $&inject_spread_ua"
  echo "gate_spread_mv = $&gate_spread_mv"
  echo "bias_ua = $&bias_ua"
  echo "bias_off_ua = $&bias_off_ua"
  echo "low_rise_ns = $&low_rise_ns"
  echo "low_gate_peak_v = $&low_gate_peak_v"
  echo "low_peak_side_ma = $&low_peak_side_ma"
  echo "low_loads_side_ma = $&low_loads_side_ma"
  echo "low_ramp_pct = $&low_ramp_pct"
  echo "low_fall_ns = $&low_fall_ns"
  echo "low_fall_gate_rise_mv = $&low_fall_gate_rise_mv"
  echo "gate_overshoot_enable_pct = $&gate_overshoot_enable_pct"
  echo "flag_side_ma = $&low_peak_side_ma"
  echo "gate_overshoot_pct = $&gate_overshoot_enable_pct"
else
  echo "bias bench: a measurement failed in scene 1, no figures printed"
end

* SCENE 2
alterparam scene=2
reset
tran 1n 14.25u 0 20n
let gate = (v(g0)+v(g1)+v(g2)+v(g3)+v(g4)+v(g5))/6
let path_current = -i(VLOAD)
let failed = 0
let supply = -1
meas tran supply find v(vdd) at=0.1u
let half = supply/2
let running_gate = -1
let running_current = -1
meas tran running_gate find gate at=0.09u
meas tran running_current find path_current at=0.09u
if running_current le 0
  let failed = 1
end

* INTEGRATOR RIPPLE WHILE RUNNING, 50 MHZ AND THE SLOW CLOCK
let ripple_fast = -1
let ripple_slow = -1
meas tran ripple_fast max v(xmon.stuck_low) from=0.03u to=0.09u
meas tran ripple_slow max v(xmon.stuck_low) from=2.5u to=3.99u

* STOP LOW (0.1 US): TRIP, RAMP-DOWN, RESTART (2.1 US)
let ck_stop_low = -1
let trip_low = -1
let trip_level = -1
meas tran ck_stop_low when v(ck)=half fall=last from=0.05u to=2.09u
meas tran trip_low when v(bias_gated)=half fall=1 from=0.1u to=2.09u
if ck_stop_low lt 0
  let failed = 1
end
if trip_low lt 0
  let failed = 1
else
  meas tran trip_level find v(xmon.stuck_low) at=$&trip_low
end
let gate_stopped_low = -1
meas tran gate_stopped_low find gate at=2.09u
let ck_start_low = -1
let release_low = -1
meas tran ck_start_low when v(ck)=half rise=1 from=2.1u to=2.2u
meas tran release_low when v(bias_gated)=half rise=1 from=2.1u to=2.2u
if ck_start_low lt 0
  let failed = 1
end
if release_low lt 0
  let failed = 1
end

* GATE DC AFTER THE RESTART
let restart_gate = -1
let restart_peak = -1
let restart_current = -1
meas tran restart_gate find gate at=3.99u
meas tran restart_peak max gate from=2.1u to=3.99u
meas tran restart_current find path_current at=3.99u
let restart_deviation = abs(path_current - running_current)/running_current
let restart_deviation_peak = -1
meas tran restart_deviation_peak max restart_deviation from=2.1u to=3.99u
let t_restart = -1
let restart_end = abs(restart_current - running_current)/running_current
if restart_end ge 0.02
  let t_restart = 2.1u + 999e-6
else
  if restart_deviation_peak lt 0.02
    let t_restart = 2.1u
  else
    meas tran t_restart when restart_deviation=0.02 fall=last from=2.1u to=3.99u
  end
end
if t_restart lt 0
  let failed = 1
end

* STOP HIGH (4.16 US) FOR 10 US, RESTART (14.16 US)
let ck_stop_high = -1
let trip_high = -1
meas tran ck_stop_high when v(ck)=half rise=last from=4.1u to=14.15u
meas tran trip_high when v(bias_gated)=half fall=1 from=4.16u to=14.15u
if ck_stop_high lt 0
  let failed = 1
end
if trip_high lt 0
  let failed = 1
end
let gate_stopped_high = -1
let gate_stop_max = -1
meas tran gate_stopped_high find gate at=14.15u
meas tran gate_stop_max max gate from=6u to=14.15u

* GATES_LOW IN THE 10 US STOP, OR AT ITS END IF LOW NEVER RISES
let t_low_stop = 14.15u
let low_stop_ns = 999
let low_stop_high = -1
meas tran low_stop_high max v(low) from=4.16u to=14.15u
if low_stop_high gt half
  meas tran t_low_stop when v(low)=half rise=1 from=4.16u to=14.15u
  let low_stop_ns = (t_low_stop - trip_high)*1e9
end
let peak_at_stop = -1
let probe_at_stop = -1
meas tran peak_at_stop find v(peak_gate) at=$&t_low_stop
meas tran probe_at_stop find i(VPROBE) at=$&t_low_stop
if peak_at_stop lt 0
  let failed = 1
end
let low_stop_peak_side_ma = -probe_at_stop*18*1e3
let ck_start_high = -1
let release_high = -1
meas tran ck_start_high when v(ck)=half fall=1 from=14.161u to=14.25u
meas tran release_high when v(bias_gated)=half rise=1 from=14.16u to=14.25u
if ck_start_high lt 0
  let failed = 1
end
if release_high lt 0
  let failed = 1
end

if failed eq 0
  let trip_low_ns = (trip_low - ck_stop_low)*1e9
  let trip_high_ns = (trip_high - ck_stop_high)*1e9
  let release_low_ns = (release_low - ck_start_low)*1e9
  let release_high_ns = (release_high - ck_start_high)*1e9
  let restart_us = (t_restart - 2.1u)*1e6
  let restart_overshoot = (restart_peak - restart_gate)/restart_gate*100
  if restart_overshoot lt 0
    let restart_overshoot = 0
  end
  let restart_change_mv = (restart_gate - running_gate)*1e3
  echo "detector_ripple_50mhz_v = $&ripple_fast"
  echo "detector_ripple_keepalive_v = $&ripple_slow"
  echo "detector_trip_level_v = $&trip_level"
  echo "trip_stopped_low_ns = $&trip_low_ns"
  echo "release_stopped_low_ns = $&release_low_ns"
  echo "gate_after_trip_low_v = $&gate_stopped_low"
  echo "restart_start_us = $&restart_us"
  echo "restart_gate_dc = $&restart_gate"
  echo "restart_gate_change_mv = $&restart_change_mv"
  echo "gate_overshoot_restart_pct = $&restart_overshoot"
  echo "trip_stopped_high_ns = $&trip_high_ns"
  echo "gate_after_10us_stop_v = $&gate_stopped_high"
  echo "gate_max_in_stop_v = $&gate_stop_max"
  echo "release_stopped_high_ns = $&release_high_ns"
  echo "low_rise_after_trip_ns = $&low_stop_ns"
  echo "low_stop_gate_peak_v = $&peak_at_stop"
  echo "low_stop_peak_side_ma = $&low_stop_peak_side_ma"
  echo "flag_side_ma = $&low_stop_peak_side_ma"
  echo "gate_overshoot_pct = $&restart_overshoot"
  echo "detector_trip_ns = $&trip_low_ns"
  echo "detector_trip_ns = $&trip_high_ns"
  echo "detector_release_ns = $&release_low_ns"
  echo "detector_release_ns = $&release_high_ns"
else
  echo "bias bench: a measurement failed in scene 2, no clock-stop figures printed"
end

* SCENE 3
alterparam scene=3
reset
tran 1n 4u 0 10n
let gate = (v(g0)+v(g1)+v(g2)+v(g3)+v(g4)+v(g5))/6
let path_current = -i(VLOAD)
let failed = 0
let supply = -1
meas tran supply find v(vdd) at=1.5u
let half = supply/2
let enable_max = -1
let gate_before_clock = -1
let low_before_clock = -1
meas tran enable_max max v(bias_gated) from=0 to=1.99u
meas tran gate_before_clock find gate at=1.99u
meas tran low_before_clock find v(low) at=1.99u
if enable_max lt 0
  let failed = 1
end
let final_current = -1
meas tran final_current find path_current at=3.99u
if final_current le 0
  let failed = 1
end
let powerup_deviation = abs(path_current - final_current)/final_current
let powerup_peak = -1
meas tran powerup_peak max powerup_deviation from=2u to=3.95u
let t_powerup = -1
let powerup_end = -1
meas tran powerup_end find powerup_deviation at=3.95u
if powerup_end ge 0.02
  let t_powerup = 2u + 999e-6
else
  if powerup_peak lt 0.02
    let t_powerup = 2u
  else
    meas tran t_powerup when powerup_deviation=0.02 fall=last from=2u to=3.95u
  end
end
if t_powerup lt 0
  let failed = 1
end
if failed eq 0
  let powerup_start_us = (t_powerup - 2u)*1e6
  let low_before_clock_pct = low_before_clock/supply*100
  echo "powerup_bias_en_max_v = $&enable_max"
  echo "powerup_gate_before_clock_v = $&gate_before_clock"
  echo "powerup_low_before_clock_pct = $&low_before_clock_pct"
  echo "powerup_start_after_clock_us = $&powerup_start_us"
else
  echo "bias bench: a measurement failed in scene 3, no power-up figures printed"
end
.endc

.end
