* COMBINER, BIAS, GATES_LOW AND CLOCK MONITOR
XCOMB bbip bbin bbqp bbqn gr g0 g1 g2 g3 g4 g5 0 bb_combiner
XBIAS vdd 0 bias_gate gr g0 g1 g2 g3 g4 g5 ramp bias_gen
XLOW vdd 0 ramp bias_gate gates_low gates_low
XMON vdd 0 p0 p1 p2 p3 p4 p5 bias_en ck bias_gate clock_monitor

* CONTROLLER INPUTS, AS ITS NETLIST'S INPUT BUFFERS
XCKLOAD ck_load ck vdd 0 sg13g2_buf_2
XLOWLOAD low_load gates_low vdd 0 sg13g2_buf_1

* GATE LOADS: PER NODE SIX TRANSCONDUCTORS WITH THEIR SWITCHES HELD ON
* one instance of six (m=6) per node: the corners have no mismatch, and it halves the run time
.subckt fixture_path_pair drain gate switch VSS mult=1
XM drain gate source VSS sg13_lv_nmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u m={mult}
XS source switch VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u m={mult}
.ends fixture_path_pair
XL0 vdd g0 vdd 0 fixture_path_pair mult=6
XL1 vdd g1 vdd 0 fixture_path_pair mult=6
XL2 vdd g2 vdd 0 fixture_path_pair mult=6
XL3 vdd g3 vdd 0 fixture_path_pair mult=6
XL4 vdd g4 vdd 0 fixture_path_pair mult=6
XL5 vdd g5 vdd 0 fixture_path_pair mult=6

* WIRE LOADS AS IN THE IP
CW_G0 g0 0 10f
CW_G1 g1 0 10f
CW_G2 g2 0 10f
CW_G3 g3 0 10f
CW_G4 g4 0 10f
CW_G5 g5 0 10f
CW_GR gr 0 10f
CW_BBIP bbip 0 20f
CW_BBIN bbin 0 20f
CW_BBQP bbqp 0 20f
CW_BBQN bbqn 0 20f
