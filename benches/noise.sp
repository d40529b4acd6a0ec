pohx6 output noise estimate: .noise with path 0's switches on, fLO 500 MHz load

.param flo=500e6
.param rpar={20*2*3.14159265*flo*1e-6}

VDD vdd 0 {vdd}
VEN en 0 {vdd}

* BASEBAND LEGS AT THE CM THROUGH 200 OHM, I+ CARRIES THE NOISE INPUT
VBIP sbip 0 dc 0.6 ac 1
VBIN sbin 0 0.6
VBQP sbqp 0 0.6
VBQN sbqn 0 0.6
RBIP sbip bbip 200
RBIN sbin bbin 200
RBQP sbqp bbqp 200
RBQN sbqn bbqn 200

XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 en gr g0 g1 g2 g3 g4 g5 ramp bias_gen

* PATH 0 ON: its pre-driver output held low, every other LO input high
XCORE vdd 0
+ 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd
+ g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5
+ outp outn pu_core
CW_G0 g0 0 10f
CW_G1 g1 0 10f
CW_G2 g2 0 10f
CW_G3 g3 0 10f
CW_G4 g4 0 10f
CW_G5 g5 0 10f
CW_OUTP outp 0 20f
CW_OUTN outn 0 20f

* CHOKES, LOAD AND PADS
LCHP vdd chp 1u
RCHP chp outp 0.5
RPARP vdd outp {rpar}
LCHN vdd chn 1u
RCHN chn outn 0.5
RPARN vdd outn {rpar}
RLOAD outp outn 100
CPADP outp 0 150f
CPADN outn 0 150f

* the beta multiplier has a zero-current state: start the operating point near its own
.nodeset v(xbias.bias_n)=0.25 v(g0)=0.67 v(g1)=0.67 v(g2)=0.67 v(g3)=0.67 v(g4)=0.67 v(g5)=0.67

.control
op
let gate = v(g0)
let path_current = 1000*i(lchp)
echo "gate_dc_v = $&gate"
echo "path_current_ma = $&path_current"
if gate lt 0.4
  echo "noise: the bias did not start"
  quit 1
end

* DENSITY AT THE OUTPUT, AT THE CARRIER AND AT A BASEBAND FREQUENCY
noise v(outp,outn) vbip lin 1 500e6 500e6
let out_lo_nv = onoise_spectrum*1e9
* two paths conduct at every instant, each a third of the time in six-path
* operation, so the time average is two paths' worth of the white density
let estimate = 10*log10(2*onoise_spectrum^2/100/1e-3)
echo "noise_nv_500m = $&out_lo_nv"
echo "noise_dbm_hz = $&estimate"
* GATE NODE AT A BASEBAND FREQUENCY, converted to the output with the wanted tone
noise v(g0) vbip lin 1 10e6 10e6
let gate_nv = onoise_spectrum*1e9
echo "gate_noise_nv_10m = $&gate_nv"
.endc
.end
