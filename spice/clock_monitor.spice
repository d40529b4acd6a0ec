.subckt clock_monitor VDD VSS P0 P1 P2 P3 P4 P5 BIAS_EN_IN CK BIAS_EN_OUT

* INPUT INVERTERS, ONE PER RING OUTPUT
XA0N ck_bar P0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small beside a pre-driver input
XA0P ck_bar P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XA1N out1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XA0N
XA1P out1 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XA0P
XA2N out2 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XA0N
XA2P out2 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XA0P
XA3N out3 P3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XA0N
XA3P out3 P3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XA0P
XA4N out4 P4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XA0N
XA4P out4 P4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XA0P
XA5N out5 P5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XA0N
XA5P out5 P5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as XA0P

* DUMMY LOADS: THE GATES ON CK_BAR (CLOCK BUFFER AND XD2)
XD1N VSS out1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ XBN and XD2
XD1P VDD out1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XBP
XD2N VSS out2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XD1N
XD2P VDD out2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XD1P
XD3N VSS out3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XD1N
XD3P VDD out3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XD1P
XD4N VSS out4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XD1N
XD4P VDD out4 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XD1P
XD5N VSS out5 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ as XD1N
XD5P VDD out5 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XD1P

* CLOCK BUFFER, CK IN PHASE WITH P0
XBN CK ck_bar VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ six flop clock pins (3 fF each) and 20 fF of wire
XBP CK ck_bar VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the NMOS

* MISSING-EDGE INTEGRATORS
* Each capacitor sits between its node and VDD, so both nodes rise with the supply and a
* power-up without a clock never enables the bias.
* stuck_low charges while CK is low and is cleared while CK is high
XC1 stuck_low VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.15 to 0.5 uA over the corners
XK1 VDD stuck_low VDD VDD sg13_lv_pmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.25 pF: trips in 0.4 to 1.04 us over the corners
XD1 stuck_low CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the capacitor within a 0.67 ns high phase
* stuck_high charges while CK is high and is cleared while CK is low
XC2 stuck_high VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XC1
XK2 VDD stuck_high VDD VDD sg13_lv_pmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XK1
XD2 stuck_high ck_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XD1

* CLOCK PRESENT = NOR(STUCK_LOW, STUCK_HIGH)
XO1 nor_mid stuck_low VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2 clock_ok stuck_high nor_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO3 clock_ok stuck_low VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO4 clock_ok stuck_high VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS_EN_OUT = BIAS_EN_IN AND CLOCK PRESENT
XE1 enable_bar BIAS_EN_IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2 enable_bar clock_ok VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE3 enable_bar BIAS_EN_IN enable_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE4 enable_mid clock_ok VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1 BIAS_EN_OUT enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bias_gen's enable inverter only
XF2 BIAS_EN_OUT enable_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS

.ends clock_monitor
