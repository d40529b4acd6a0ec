* SUPPLIES: LO GENERATOR, PRE-DRIVERS, PATH ARRAY
VGEN vddgen 0 {vdd}
VDRV vdddrv 0 {vdd}
VDD vdd 0 {vdd}

* CLOCK AND PIN SOURCE IMPEDANCES: 50 OHM, 1 KOHM; ENABLE HIGH THROUGHOUT
RCKP clkp_source clkp 50
RCKN clkn_source clkn 50
cw_clkp clkp 0 20f
cw_clkn clkn 0 20f

RRST rst_source rst 1k
cw_rst rst 0 20f
VEN en_source 0 {vdd}
REN en_source en 1k
cw_en en 0 20f

* CONTROLLER, ITS CLOCK TAP AND THE CLOCK-LOSS GATE
* The fixture's path gates sit at VSS, so gates_low is high throughout: a reset then restarts
* the EN-off sequence with the flag already true, the case that must not delay start-up.
XMON vdd 0 p0 p1 p2 p3 p4 p5 bias_en ck bias_gate clock_monitor
XCTRL vdd 0 ck rst en vdd drv_en bias_en pohx6_ctrl
cw_ck ck 0 15f
cw_drv_en drv_en 0 15f
cw_bias_en bias_en 0 15f
* bias_gen's enable inverter
cw_bias_gate bias_gate 0 3f

* LO GENERATOR
XLO vddgen 0 clkp clkn rst drv_en p0 p1 p2 p3 p4 p5 enf lo_gen
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
cw_p3 p3 0 10f
cw_p4 p4 0 10f
cw_p5 p5 0 10f
cw_enf enf 0 30f

* PRE-DRIVERS, EACH LOADED BY THREE SLICES OF THE PATH ARRAY AND 40 FF
* the array's gates sit at VSS, so only its final inverters and switches load the LO
XD0 vdddrv 0 p0 enf out0 lo_drv
XD1 vdddrv 0 p1 enf out1 lo_drv
XD2 vdddrv 0 p2 enf out2 lo_drv
XD3 vdddrv 0 p3 enf out3 lo_drv
XD4 vdddrv 0 p4 enf out4 lo_drv
XD5 vdddrv 0 p5 enf out5 lo_drv
cw_out0 out0 0 40f
cw_out1 out1 0 40f
cw_out2 out2 0 40f
cw_out3 out3 0 40f
cw_out4 out4 0 40f
cw_out5 out5 0 40f
XCORE vdd 0
+ out0 out1 out2 out3 out4 out5 out0 out1 out2 out3 out4 out5 out0 out1 out2 out3 out4 out5
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd pu_core
