bias: bb_combiner, bias_gen and the path gate loads; start-up, enable ramp, CM step

* SUPPLY, 0 TO VDD IN 1 US
VDD vdd 0 PWL(0 0 1u {vdd})
* path drains and switch gates on their own source, to read the path current
VLOAD drain_supply 0 PWL(0 0 1u {vdd})

* BIAS_EN: HIGH WITH THE SUPPLY, LOW AT 3 US, HIGH AT 4.4 US
VEN enable_source 0 PWL(0 0 1u {vdd} 3u {vdd} 3.0001u 0 4.4u 0 4.4001u {vdd})
REN enable_source bias_en 1k

* BASEBAND LEGS AT 0.6 V CM, 20 MV CM STEP AT 6.4 US
VIP source_ip 0 PWL(0 0.6 6.4u 0.6 6.401u 0.62)
VIN source_in 0 PWL(0 0.6 6.4u 0.6 6.401u 0.62)
VQP source_qp 0 PWL(0 0.6 6.4u 0.6 6.401u 0.62)
VQN source_qn 0 PWL(0 0.6 6.4u 0.6 6.401u 0.62)
RIP source_ip bbip 200
RIN source_in bbin 200
RQP source_qp bbqp 200
RQN source_qn bbqn 200

XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 bias_en injectr inject0 inject1 inject2 inject3 inject4 inject5 bias_gen

* INJECTED CURRENTS
VJR injectr gr 0
VJ0 inject0 g0 0
VJ1 inject1 g1 0
VJ2 inject2 g2 0
VJ3 inject3 g3 0
VJ4 inject4 g4 0
VJ5 inject5 g5 0

* GATE LOADS: PER NODE SIX TRANSCONDUCTORS WITH THEIR SWITCHES HELD ON
.subckt path_pair drain gate switch VSS
XM drain gate source VSS sg13_lv_nmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XS source switch VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u
.ends path_pair
.subckt node_load gate drain_supply VSS
XP1 drain_supply gate drain_supply VSS path_pair
XP2 drain_supply gate drain_supply VSS path_pair
XP3 drain_supply gate drain_supply VSS path_pair
XP4 drain_supply gate drain_supply VSS path_pair
XP5 drain_supply gate drain_supply VSS path_pair
XP6 drain_supply gate drain_supply VSS path_pair
.ends node_load
XL0 g0 drain_supply 0 node_load
XL1 g1 drain_supply 0 node_load
XL2 g2 drain_supply 0 node_load
XL3 g3 drain_supply 0 node_load
XL4 g4 drain_supply 0 node_load
XL5 g5 drain_supply 0 node_load

.control
save v(vdd) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gr) v(xbias.vctrl) v(xbias.drain) v(xbias.ramp) i(vdd) i(VLOAD) i(vjr) i(vj0) i(vj1) i(vj2) i(vj3) i(vj4) i(vj5)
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
let ramp = (t10 - t90)*1e9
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

if failed eq 0
  echo "start_us = $&start"
  echo "supply_start_us = $&supply_us"
  echo "enable_start_us = $&enable_us"
  echo "overshoot_pct = $&overshoot"
  echo "vctrl_change_mv = $&change_mv"
  echo "vctrl_drift_last_200ns_mv = $&late_mv"
  echo "ramp_ns = $&ramp"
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
else
  echo "bias bench: a measurement failed, no figures printed"
end
.endc

.end
