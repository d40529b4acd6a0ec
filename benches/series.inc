* BIAS: SUPPLY RAMP, BASEBAND LEGS AT THE 0.6 V CM, GATE DC READ AT 3 US
VDD vdd 0 PWL(0 0 1u {vdd})
VEN enable_source 0 PWL(0 0 1u {vdd})
REN enable_source bias_en 1k
VIP source_ip 0 0.6
VIN source_in 0 0.6
VQP source_qp 0 0.6
VQN source_qn 0 0.6
RIP source_ip bbip 200
RIN source_in bbin 200
RQP source_qp bbqp 200
RQN source_qn bbqn 200
XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 bias_en gr g0 g1 g2 g3 g4 g5 ramp bias_gen

* the path array on the gate nodes, every switch open
XARRAY vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5
+ vdd vdd pu_core

* SLICE: SWITCH ON, GATE SWEPT THROUGH THE NODE'S 1.46 KOHM AS ONE OF THREE
* own supply, so the DC sweeps see VDD and not the ramp's start
VDDS vdds 0 {vdd}
VSWEEP sweep 0 0.6
RNODE sweep gate 4.38k
VDRAIN vdds drain 0
XSLICE vdds 0
+ 0 vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds
+ gate 0 0 0 0 0 0 0 0 gate 0 0 0 0 0 0 0 0
+ drain vdds pu_core

.control
save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(gate) i(vdrain)
tran 5n 3u 0 20n
let gate = (v(g0)+v(g1)+v(g2)+v(g3)+v(g4)+v(g5))/6
let gate_dc = -1
meas tran gate_dc find gate at=3u
if gate_dc le 0
  echo "series: no gate DC"
  quit 1
end
echo "gate_dc_v = $&gate_dc"
set gate_dc_value = $&gate_dc

* TRANSFER, 0.35 TO 1.0 V
dc vsweep 0.35 1.0 0.005
wrdata series.txt v(gate) i(vdrain)

* OUTPUT RESISTANCE AT THE GATE DC
alter vsweep dc = $gate_dc_value
dc vdrain -0.05 0.05 0.05
let ro_slice = 0.1/(i(vdrain)[0] - i(vdrain)[2])
echo "ro_slice_ohm = $&ro_slice"
.endc
