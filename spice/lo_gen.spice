.subckt lo_gen_tspc VDD VSS CK X QB Q
* STAGE 2: PRECHARGE Y WHILE CK LOW, EVALUATE X WHILE CK HIGH
XM4 y CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharges y within half a clock
XM6 y CK foot2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ discharges y early in CK high
XM5 foot2 X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ at the foot, so its channel forms while X is still driven
* STAGE 3: QB = NOT Y WHILE CK HIGH
XM7 QB y VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ raises QB for a falling Q
XM8 QB CK foot3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ two in series lower QB as fast as XM7 raises it
XM9 foot3 y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XM8
* LINK INVERTER: Q DRIVES ONLY THE NEXT STAGE 1 AND AN OUTPUT BUFFER
XM10 Q QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load keeps the loop fast
XM11 Q QB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice XM10 for equal edges
* KEEPERS FOR A STOPPED CLOCK
XK1 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds QB while CK low; weak against XM7
XK2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds QB while CK low; weak against XM8 XM9
XK3 y QB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds a low y while CK high; weak against XM4
XK4 y QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds a high y while CK high; weak against XM5 XM6
XK5 X y VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds a low X while CK high; long, so a high X survives until y falls
.ends lo_gen_tspc

.subckt lo_gen_sync VDD VSS CK D QB Q
* SMALL TSPC FLOP FOR THE SYNCHRONISERS, WITH KEEPERS
XM1 top D VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ synchroniser timing has a whole clock
XM2 x CK top VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XM1
XM3 x D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM1
XM4 y CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharges y within half a clock
XM6 y CK foot2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small: little clock load
XM5 foot2 x VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ at the foot, as in lo_gen_tspc
XM7 QB y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ small: little clock load
XM8 QB CK foot3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM7
XM9 foot3 y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM7
XM10 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one stage 1
XM11 Q QB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XM10
XK1 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as in lo_gen_tspc
XK2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as in lo_gen_tspc
XK3 y QB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as in lo_gen_tspc
XK4 y QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as in lo_gen_tspc
XK5 x y VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as in lo_gen_tspc
.ends lo_gen_sync

.subckt lo_gen_in_clear VDD VSS CK D PREB X
* X = NOT (D AND PREB) WHILE CK LOW
XM1 top D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same D load as lo_gen_in_set
XM1B top PREB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ raises X for the preset
XM2 X CK top VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ raises X within half a clock
XM3 X D mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same D load as lo_gen_in_set
XM3B mid PREB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XM3, same stack
.ends lo_gen_in_clear

.subckt lo_gen_in_set VDD VSS CK D PRE X
* X = NOT D WHILE CK LOW; PRE HOLDS X LOW
XM1 top D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same D load as lo_gen_in_clear
XM2 X CK top VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ raises X within half a clock
XM3 X D VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same D load as lo_gen_in_clear
XM3B X PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides XM1 XM2 for the one preset clock
.ends lo_gen_in_set

.subckt lo_gen_in_nor VDD VSS CK A B C PRE X
* X = NOT NOR(P1, P2, P3) WHILE CK LOW, FROM A B C = NOT P1, NOT P2, NOT P3; PRE HOLDS X LOW
XM1A top A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ any one raises X
XM1B top B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM1A
XM1C top C VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM1A
XM2 X CK top VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ raises X within half a clock after a tap falls
XM3A X A m1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three in series lower X within a clock
XM3B m1 B m2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM3A
XM3C m2 C VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XM3A
XM3D X PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the PMOS for the one preset clock
.ends lo_gen_in_nor

.subckt lo_gen_buf VDD VSS A Y
* OUTPUT BUFFER, OUT OF THE LOOP
XM1 mid A VSS VSS sg13_lv_nmos w=0.92u l=0.13u ng=1 as=0.3128p ad=0.3128p ps=2.52u pd=2.52u $ small load on the link
XM2 mid A VDD VDD sg13_lv_pmos w=2.17u l=0.13u ng=1 as=0.7378p ad=0.7378p ps=5.02u pd=5.02u $ twice the NMOS
XM3 Y mid VSS VSS sg13_lv_nmos w=3.22u l=0.13u ng=1 as=1.0948p ad=1.0948p ps=7.12u pd=7.12u $ a pre-driver input and 10 fF wire
XM4 Y mid VDD VDD sg13_lv_pmos w=4.78u l=0.13u ng=1 as=1.6252p ad=1.6252p ps=10.24u pd=10.24u $ twice the NMOS
.ends lo_gen_buf

.subckt lo_gen VDD VSS CLKP CLKN RST ENI P0 P1 P2 P3 P4 P5 ENF

* CLOCK RECEIVER, TWO EQUAL CHAINS
XC1P ap CLKP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same load on CLKP and CLKN
XC2P ap CLKP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS for a centred threshold
XC1N an CLKN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XC1P
XC2N an CLKN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XC2P
* cross-coupled pair pulls ap and an into antiphase
XC3P an ap VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak: aligns, never fights the input
XC4P an ap VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XC3P
XC3N ap an VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XC3P
XC4N ap an VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XC3P
XC5P bp ap VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ taper of about three
XC6P bp ap VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ twice the NMOS
XC5N bn an VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as XC5P
XC6N bn an VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ as XC6P
* ck follows CLKP: clocks the ring and the reset synchroniser
XC7N ck bn VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ sharp edges on the clock of nine flops
XC8N ck bn VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ twice the NMOS
* ckb follows CLKN: clocks the enable synchroniser half a clock away from the ring
XC7P ckb bp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two small flops
XC8P ckb bp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS

* RESET SYNCHRONISER AND ONE-CLOCK PRESET
XS1 VDD VSS ck RST s1b s1 lo_gen_sync
XS2 VDD VSS ck s1 s2b s2 lo_gen_sync
* pre = s2 AND NOT s1 one clock later: high for the one clock after s2 falls
XG1 s1n s1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the load off the small flop
XG2 s1n s1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XG1
XFPIN VDD VSS ck s2 s1n xpre lo_gen_in_clear
XFP VDD VSS ck xpre preb pre lo_gen_tspc

* RING: P(K+1) IS PK ONE CLOCK LATER, D0 = NOR(P1, P2, P3); PRESET 110000
XR0IN VDD VSS ck n1 n2 n3 pre x0 lo_gen_in_nor
XR0 VDD VSS ck x0 qb0 q0 lo_gen_tspc
XR1IN VDD VSS ck q0 pre x1 lo_gen_in_set
XR1 VDD VSS ck x1 qb1 q1 lo_gen_tspc
XR2IN VDD VSS ck q1 preb x2 lo_gen_in_clear
XR2 VDD VSS ck x2 qb2 q2 lo_gen_tspc
XR3IN VDD VSS ck q2 preb x3 lo_gen_in_clear
XR3 VDD VSS ck x3 qb3 q3 lo_gen_tspc
XR4IN VDD VSS ck q3 preb x4 lo_gen_in_clear
XR4 VDD VSS ck x4 qb4 q4 lo_gen_tspc
XR5IN VDD VSS ck q4 preb x5 lo_gen_in_clear
XR5 VDD VSS ck x5 qb5 q5 lo_gen_tspc
* NOR TAPS: NK = NOT QK, SO A FALLING X0 LOADS NO FLOP
XT0N n0 q0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one NOR gate pair
XT0P n0 q0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XT1N n1 q1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XT0N
XT1P n1 q1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XT0P
XT2N n2 q2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XT0N
XT2P n2 q2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XT0P
XT3N n3 q3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XT0N
XT3P n3 q3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XT0P
XT4N n4 q4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XT0N
XT4P n4 q4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XT0P
XT5N n5 q5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XT0N
XT5P n5 q5 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XT0P
XP0 VDD VSS q0 P0 lo_gen_buf
XP1 VDD VSS q1 P1 lo_gen_buf
XP2 VDD VSS q2 P2 lo_gen_buf
XP3 VDD VSS q3 P3 lo_gen_buf
XP4 VDD VSS q4 P4 lo_gen_buf
XP5 VDD VSS q5 P5 lo_gen_buf

* DUMMY LOADS: REPLICAS, SO EVERY NK DRIVES ONE NOR INPUT AND EVERY QK ONE STAGE 1
XDN VDD VSS ck n4 n5 n0 pre xdn lo_gen_in_nor
XDNC VSS xdn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ the gate of XM5 in lo_gen_tspc
XDC VDD VSS ck q5 preb xdc lo_gen_in_clear
XDCC VSS xdc VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ the gate of XM5 in lo_gen_tspc

* ENABLE SYNCHRONISER ON CKB, NEVER RESET
XE1 VDD VSS ckb ENI e1b e1 lo_gen_sync
XE2 VDD VSS ckb e1 e2b e2 lo_gen_sync
XB1 enfb e2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small first buffer stage
XB2 enfb e2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XB3 ENF enfb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ six pre-driver latches and 30 fF
XB4 ENF enfb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS

.ends lo_gen
