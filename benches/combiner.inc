.param fbb=15.625e6

VDD vdd 0 {vdd}

* LEGS, 0.2 V peak about 0.6 V through 200 ohm: I = cos, Q = sin
VBIP sbip 0 dc 0.6 ac 0.2 0
VBIN sbin 0 dc 0.6 ac 0.2 180
VBQP sbqp 0 dc 0.6 ac 0.2 -90
VBQN sbqn 0 dc 0.6 ac 0.2 90
RBIP sbip bbip 200
RBIN sbin bbin 200
RBQP sbqp bbqp 200
RBQN sbqn bbqn 200

XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner

* NEXT STAGE: the path array with its switches open, plus the gate wires
XCORE vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5
+ vdd vdd pu_core
CW_G0 g0 0 45f
CW_G1 g1 0 45f
CW_G2 g2 0 45f
CW_G3 g3 0 45f
CW_G4 g4 0 45f
CW_G5 g5 0 45f
CW_GR gr 0 10f

.control
ac lin 1 $&fbb_vec $&fbb_vec

* SEQUENCES, node k rotated by k*60 deg
let rot0 = v(g0)
let rot1 = v(g1)*(0.5 - j(0.8660254038))
let rot2 = v(g2)*(-0.5 - j(0.8660254038))
let rot3 = -v(g3)
let rot4 = v(g4)*(-0.5 + j(0.8660254038))
let rot5 = v(g5)*(0.5 + j(0.8660254038))
let positive = (rot0 + rot1 + rot2 + rot3 + rot4 + rot5)/6
let anti1 = v(g1)*(0.5 + j(0.8660254038))
let anti2 = v(g2)*(-0.5 + j(0.8660254038))
let anti4 = v(g4)*(-0.5 - j(0.8660254038))
let anti5 = v(g5)*(0.5 - j(0.8660254038))
let negative = (v(g0) + anti1 + anti2 - v(g3) + anti4 + anti5)/6
let image = db(mag(negative)/mag(positive))
let gain = mag(positive)/0.2

* PHASE ERROR, worst node
let errors = vector(6)
let errors[0] = abs(ph(rot0/positive))
let errors[1] = abs(ph(rot1/positive))
let errors[2] = abs(ph(rot2/positive))
let errors[3] = abs(ph(rot3/positive))
let errors[4] = abs(ph(rot4/positive))
let errors[5] = abs(ph(rot5/positive))
let phase_error = vecmax(errors)*180/pi

* NODE GAINS, spread of the six magnitudes
let gains = vector(6)
let gains[0] = mag(v(g0))
let gains[1] = mag(v(g1))
let gains[2] = mag(v(g2))
let gains[3] = mag(v(g3))
let gains[4] = mag(v(g4))
let gains[5] = mag(v(g5))
let gain_spread = (vecmax(gains) - vecmin(gains))/mean(gains)*100

* LEG LOADS
let legs = vector(4)
let legs[0] = mag(i(vbip))
let legs[1] = mag(i(vbin))
let legs[2] = mag(i(vbqp))
let legs[3] = mag(i(vbqn))
let leg_spread = (vecmax(legs) - vecmin(legs))/mean(legs)*100
let gr_signal = mag(v(gr))/0.2

echo "image_dbc = $&image"
echo "gain = $&gain"
echo "gain_spread_pct = $&gain_spread"
echo "phase_error_deg = $&phase_error"
echo "leg_spread_pct = $&leg_spread"
echo "gr_signal = $&gr_signal"

* NODE PHASORS, for the model
wrdata nodes.txt v(g0) v(g1) v(g2) v(g3) v(g4) v(g5)
.endc
.csparam fbb_vec={fbb}
