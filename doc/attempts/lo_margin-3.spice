.subckt lo_gen_tspc_div VDD VSS CK X QB Q
* STAGE 2: PRECHARGE Y WHILE CK LOW, EVALUATE X WHILE CK HIGH
XM4 y CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 y CK foot2 VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM5 foot2 X VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* STAGE 3: QB = NOT Y WHILE CK HIGH
XM7 QB y VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM8 QB CK foot3 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM9 foot3 y VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* LINK INVERTER: Q DRIVES ONLY THE NEXT STAGE 1 AND AN OUTPUT BUFFER
XM10 Q QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 Q QB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* KEEPERS FOR A STOPPED CLOCK
XK1 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK3 y QB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK4 y QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK5 X y VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lo_gen_tspc_div

.subckt lo_gen_in_nor2 VDD VSS CK A B PREB X
XM1A t1 A VDD VDD sg13_lv_pmos w=2u l=0.13u
XM1B top B t1 VDD sg13_lv_pmos w=2u l=0.13u
XM1C top PREB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM2 X CK top VDD sg13_lv_pmos w=4u l=0.13u
XM3A X A mid VSS sg13_lv_nmos w=0.5u l=0.13u
XM3B X B mid VSS sg13_lv_nmos w=0.5u l=0.13u
XM3C mid PREB VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends lo_gen_in_nor2

.subckt lo_gen_in_ret VDD VSS CK D PRE X
XM1 top D VDD VDD sg13_lv_pmos w=5u l=0.13u
XM2 X CK top VDD sg13_lv_pmos w=5u l=0.13u
XM3 X D VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends lo_gen_in_ret

.subckt lo_gen_dly VDD VSS A Y
XN0 n1 A VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP0 n1 A VDD VDD sg13_lv_pmos w=4u l=0.13u
XN1 n2 n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP1 n2 n1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XN2 Y n2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP2 Y n2 VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends lo_gen_dly

.subckt lo_gen VDD VSS CLKP CLKN RST ENI P0 P1 P2 P3 P4 P5 ENF

* CLOCK RECEIVER
XC1P ap CLKP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XC2P ap CLKP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XC1N an CLKN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XC2N an CLKN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XC3P an ap VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4P an ap VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3N ap an VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4N ap an VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5P bp ap VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC6P bp ap VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XC5N bn an VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC6N bn an VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XC7N ck bn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XC8N ck bn VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XC7P ckb bp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC8P ckb bp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HALF-RATE DIVIDER
XDVIN VDD VSS ck dqb VSS dx lo_gen_in_set
XDV VDD VSS ck dx dqb dq lo_gen_tspc_div
XH2N h2 dq VSS VSS sg13_lv_nmos w=1u l=0.13u
XH2P h2 dq VDD VDD sg13_lv_pmos w=4u l=0.13u
XH3N h h2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XH3P h h2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XO1N hb1 dq VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XO1P hb1 dq VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XO2N hb2 hb1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XO2P hb2 hb1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XO4N hb hb2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XO4P hb hb2 VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2

* RESET SYNCHRONISER ON THE HALF-RATE CLOCK
XS1 VDD VSS h RST s1b s1 lo_gen_sync
XS2 VDD VSS h s1 s2b s2 lo_gen_sync
XG1 s1n s1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XG2 s1n s1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XFPIN VDD VSS h s2 s1n xpre lo_gen_in_clear
XFP VDD VSS h xpre preb pre lo_gen_tspc

* EVEN RING: ONE-COLD BY THREE ON H, D0 = NAND(E0, E1); PRESET 011
XE0IN VDD VSS h eb0 eb1 preb xe0 lo_gen_in_nor2
XDUM VDD VSS h eb2 VSS VDD xdum lo_gen_in_nor2
XE0 VDD VSS h xe0 eb0 e0 lo_gen_tspc
XE1IN VDD VSS h e0 pre xe1 lo_gen_in_set
XE1 VDD VSS h xe1 eb1 e1 lo_gen_tspc
XE2IN VDD VSS h e1 pre xe2 lo_gen_in_set
XE2 VDD VSS h xe2 eb2 e2 lo_gen_tspc

* ODD COPIES ON HB
XO0IN VDD VSS hb eb0 VSS xo0 lo_gen_in_set
XOO0 VDD VSS hb xo0 ob0 o0 lo_gen_tspc
XO1IN VDD VSS hb eb1 VSS xo1 lo_gen_in_set
XOO1 VDD VSS hb xo1 ob1 o1 lo_gen_tspc
XO2IN VDD VSS hb eb2 VSS xo2 lo_gen_in_set
XOO2 VDD VSS hb xo2 ob2 o2 lo_gen_tspc

* RETIMER CLOCK
XDLY VDD VSS ck dlyo lo_gen_dly
XK2N k2 dlyo VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XK2P k2 dlyo VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XK3N k3 k2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XK3P k3 k2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XK4N ckr k3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XK4P ckr k3 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8

* RETIMERS
XR0IN VDD VSS ckr o2 VSS x0 lo_gen_in_ret
XR0 VDD VSS ckr x0 qb0 q0 lo_gen_tspc
XR1IN VDD VSS ckr eb0 VSS x1 lo_gen_in_ret
XR1 VDD VSS ckr x1 qb1 q1 lo_gen_tspc
XR2IN VDD VSS ckr o0 VSS x2 lo_gen_in_ret
XR2 VDD VSS ckr x2 qb2 q2 lo_gen_tspc
XR3IN VDD VSS ckr eb1 VSS x3 lo_gen_in_ret
XR3 VDD VSS ckr x3 qb3 q3 lo_gen_tspc
XR4IN VDD VSS ckr o1 VSS x4 lo_gen_in_ret
XR4 VDD VSS ckr x4 qb4 q4 lo_gen_tspc
XR5IN VDD VSS ckr eb2 VSS x5 lo_gen_in_ret
XR5 VDD VSS ckr x5 qb5 q5 lo_gen_tspc
XP0 VDD VSS q0 P0 lo_gen_buf
XP1 VDD VSS q1 P1 lo_gen_buf
XP2 VDD VSS q2 P2 lo_gen_buf
XP3 VDD VSS q3 P3 lo_gen_buf
XP4 VDD VSS q4 P4 lo_gen_buf
XP5 VDD VSS q5 P5 lo_gen_buf

* ENABLE SYNCHRONISER ON CKB, NEVER RESET
XE1S VDD VSS ckb ENI e1s_b e1s lo_gen_sync
XE2S VDD VSS ckb e1s e2s_b e2s lo_gen_sync
XB1 enfb e2s VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2 enfb e2s VDD VDD sg13_lv_pmos w=2u l=0.13u
XB3 ENF enfb VSS VSS sg13_lv_nmos w=3u l=0.13u
XB4 ENF enfb VDD VDD sg13_lv_pmos w=6u l=0.13u
.ends lo_gen
