.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net5 CLK D VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
.ends
.SUBCKT pohx6_ctrl VDD VSS clk rst en gates_low drv_en bias_en
X1 bias_en en_sync VDD VSS sg13g2_buf_1
X9 en_sync clk en_meta net1 VDD VSS sg13g2_dfrbpq_1
X11 en_meta clk en net VDD VSS sg13g2_dfrbpq_1
X5 flag_sync clk flag_mid rstb VDD VSS sg13g2_dfrbpq_1
X6 flag_mid clk flag_meta rstb VDD VSS sg13g2_dfrbpq_1
X7 flag_meta clk gates_low rstb VDD VSS sg13g2_dfrbpq_1
X12 drv_en_b clk d rstb VDD VSS sg13g2_dfrbpq_1
.ENDS pohx6_ctrl
.subckt bias_gen VDD VSS BIAS_EN GR G0 G1 G2 G3 G4 G5 RAMP
XM1 bias_n bias_n VSS VSS sg13_lv_nmos w=32u l=2u ng=4 $ a comment
XRT1 VDD target_a VSS rppd w=1u l=15.2u
XRT2 target_a target VSS rppd w=1u l=15.2u
XMT2 target VDD
+ target_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1
* RAMP
XCR VSS RAMP VSS VSS sg13_lv_nmos w=20u l=20u ng=1
XMK0 G0 RAMP VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1
.ends bias_gen
.subckt clock_monitor VDD VSS P0 P1 P2 P3 P4 P5 BIAS_EN_IN CK BIAS_EN_OUT
XDA stuck_low CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDB stuck_high P0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends clock_monitor
.subckt gates_low VDD VSS G0 G1 G2 G3 G4 G5 RAMP LOW
XS0 LOW G0 VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
.ends gates_low
.subckt lo_gen VDD VSS CLKP CLKN RST ENI P0 P1 P2 P3 P4 P5 ENF
XM1 P0 CLKP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lo_gen
.subckt lo_drv VDD VSS IN ENF OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lo_drv
