.subckt pohx6_analog VDD VSS BBIP BBIN BBQP BBQN CLKP CLKN RST OUTP OUTN drv_en bias_en ck gates_low

* BASEBAND AND BIAS
XCOMB BBIP BBIN BBQP BBQN GR G0 G1 G2 G3 G4 G5 VSS bb_combiner
XBIAS VDD VSS bias_gate GR G0 G1 G2 G3 G4 G5 ramp bias_gen
XLOW VDD VSS ramp bias_gate gates_low gates_low

* LO
XLO VDD VSS CLKP CLKN RST drv_en P0 P1 P2 P3 P4 P5 ENF lo_gen
XDRV0 VDD VSS P0 ENF L0 lo_drv
XDRV1 VDD VSS P1 ENF L1 lo_drv
XDRV2 VDD VSS P2 ENF L2 lo_drv
XDRV3 VDD VSS P3 ENF L3 lo_drv
XDRV4 VDD VSS P4 ENF L4 lo_drv
XDRV5 VDD VSS P5 ENF L5 lo_drv

* CONTROLLER CLOCK AND CLOCK-LOSS GATE ON THE BIAS ENABLE
XMON VDD VSS P0 P1 P2 P3 P4 P5 bias_en ck bias_gate clock_monitor

* PATH ARRAY, six-path mode
* slice s takes phase s mod 6 for both its LO and its gate
XCORE VDD VSS
+ L0 L1 L2 L3 L4 L5 L0 L1 L2 L3 L4 L5 L0 L1 L2 L3 L4 L5
+ G0 G1 G2 G3 G4 G5 G0 G1 G2 G3 G4 G5 G0 G1 G2 G3 G4 G5
+ OUTP OUTN pu_core

* WIRE LOADS
* gate nets: combiner and bias to the core's three pins, about 60 um
CW_G0 G0 VSS 10f
CW_G1 G1 VSS 10f
CW_G2 G2 VSS 10f
CW_G3 G3 VSS 10f
CW_G4 G4 VSS 10f
CW_G5 G5 VSS 10f
CW_GR GR VSS 10f
* pre-driver outputs to the core's three pins, up to 84 um apart, about 115 um
CW_L0 L0 VSS 17f
CW_L1 L1 VSS 17f
CW_L2 L2 VSS 17f
CW_L3 L3 VSS 17f
CW_L4 L4 VSS 17f
CW_L5 L5 VSS 17f
* ring outputs to pre-drivers
CW_P0 P0 VSS 10f
CW_P1 P1 VSS 10f
CW_P2 P2 VSS 10f
CW_P3 P3 VSS 10f
CW_P4 P4 VSS 10f
CW_P5 P5 VSS 10f
CW_ENF ENF VSS 30f
* controller nets, about 100 um each
CW_CK ck VSS 15f
CW_DRV_EN drv_en VSS 15f
CW_BIAS_EN bias_en VSS 15f
CW_GATES_LOW gates_low VSS 15f
* pins
CW_CLKP CLKP VSS 20f
CW_CLKN CLKN VSS 20f
CW_BBIP BBIP VSS 20f
CW_BBIN BBIN VSS 20f
CW_BBQP BBQP VSS 20f
CW_BBQN BBQN VSS 20f
* drain buses, from the core's edge to the pads
CW_OUTP OUTP VSS 20f
CW_OUTN OUTN VSS 20f

.ends pohx6_analog

.subckt pohx6 VDD VSS BBIP BBIN BBQP BBQN CLKP CLKN RST EN OUTP OUTN
XANALOG VDD VSS BBIP BBIN BBQP BBQN CLKP CLKN RST OUTP OUTN drv_en bias_en ck gates_low pohx6_analog
XCTRL VDD VSS ck RST EN gates_low drv_en bias_en pohx6_ctrl
CW_EN EN VSS 20f
CW_RST RST VSS 20f
.ends pohx6
