.subckt pohx6_analog VDD VSS BBIP BBIN BBQP BBQN CLKP CLKN RST OUTP OUTN drv_en bias_en ck gates_low
XBIAS VDD VSS bias_gate GR G0 G1 G2 G3 G4 G5 ramp bias_gen
XLO VDD VSS CLKP CLKN RST drv_en P0 P1 P2 P3 P4 P5 ENF lo_gen
XDRV0 VDD VSS P0 ENF L0 lo_drv
XDRV1 VDD VSS P1 ENF L1 lo_drv
XMON VDD VSS P0 P1 P2 P3 P4 P5 bias_en ck bias_gate clock_monitor
XLOW VDD VSS G0 G1 G2 G3 G4 G5 ramp gates_low gates_low
.ends pohx6_analog
.subckt pohx6 VDD VSS BBIP BBIN BBQP BBQN CLKP CLKN RST EN OUTP OUTN
XANALOG VDD VSS BBIP BBIN BBQP BBQN CLKP CLKN RST OUTP OUTN drv_en bias_en ck gates_low pohx6_analog
XCTRL VDD VSS ck RST EN gates_low drv_en bias_en pohx6_ctrl
.ends pohx6
