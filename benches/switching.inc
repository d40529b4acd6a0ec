.param tlo={1/flo} tedge=37.5p drive=0 drop=0
.param tstop={3*tlo} tmax={tlo/200}
.csparam tstop={tstop}
.csparam tmax={tmax}

VDD vdd 0 {vdd}

* BASEBAND PINS AT DC, I AT drive TIMES ITS 0.2 V PEAK, Q AT THE COMMON MODE, 200 OHM A LEG
VBIP sbip 0 {0.6+0.2*drive}
VBIN sbin 0 {0.6-0.2*drive}
VBQP sbqp 0 0.6
VBQN sbqn 0 0.6
RBIP sbip bbip 200
RBIN sbin bbin 200
RBQP sbqp bbqp 200
RBQN sbqn bbqn 200
CW_BBIP bbip 0 20f
CW_BBIN bbin 0 20f
CW_BBQP bbqp 0 20f
CW_BBQN bbqn 0 20f

* GATE NODES FROM THE COMBINER AND THE BIAS
VEN sen 0 {vdd}
REN sen en 1k
XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 en gr g0 g1 g2 g3 g4 g5 ramp bias_gen
CW_G0 g0 0 10f
CW_G1 g1 0 10f
CW_G2 g2 0 10f
CW_G3 g3 0 10f
CW_G4 g4 0 10f
CW_G5 g5 0 10f
CW_GR gr 0 10f

* LO PHASES 0 AND 3, ONE THIRD DUTY, 30 PS 10-90 % EDGES FROM ABOUT THE RING BUFFER'S 500 OHM
VP0 sp0 0 pulse(0 {vdd} {tlo/6} {tedge} {tedge} {tlo/3-tedge} {tlo})
VP3 sp3 0 pulse(0 {vdd} {2*tlo/3} {tedge} {tedge} {tlo/3-tedge} {tlo})
RP0 sp0 p0 500
RP3 sp3 p3 500
CW_P0 p0 0 10f
CW_P3 p3 0 10f
VENF senf 0 {vdd}
RENF senf enf 1k
CW_ENF enf 0 30f
XD0 vdd 0 p0 enf l0 lo_drv
XD3 vdd 0 p3 enf l3 lo_drv
CW_L0 l0 0 17f
CW_L3 l3 0 17f

* PATHS 0 AND 3 OF THE ARRAY
* Node 0 (pins G0, G6, G12) holds A of path 0 and B of path 3, node 3 the other two,
* as in six-path mode. The drains are held at the supply, or drop below it, so the
* record is each device's own current, free of the drains' common mode that all six
* paths make, and its change with the drain voltage. The other twelve slices are off
* with their gates at VSS.
VSP vdd dp {drop}
VSN vdd dn {drop}
XCORE vdd 0
+ l0 vdd vdd l3 vdd vdd l0 vdd vdd l3 vdd vdd l0 vdd vdd l3 vdd vdd
+ g0 0 0 g3 0 0 g0 0 0 g3 0 0 g0 0 0 g3 0 0
+ dp dn pu_core

.control
save vsp#branch vsn#branch g0 g3 l0 l3
set wr_singlescale
set wr_vecnames

* DRIVES 0, 1/3, 2/3 AND 1 OF 1.3 TIMES THE NOMINAL PEAK, DRAINS AT THE SUPPLY AND 40 MV BELOW
alterparam drop = 0
alterparam drive = 0
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_0.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drive = 0.433333333333
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_1.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drive = 0.866666666667
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_2.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drive = 1.3
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_3.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drop = 0.04
alterparam drive = 0
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_4.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drive = 0.433333333333
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_5.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drive = 0.866666666667
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_6.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
alterparam drive = 1.3
reset
tran 1p $&tstop 0 $&tmax
linearize
wrdata switching_7.txt i(vsp) i(vsn) v(g0) v(g3) v(l0) v(l3)
destroy all
echo "switching_points = 8"
echo "switching_drop_v = 0.04"
.endc
