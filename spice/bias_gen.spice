.subckt bias_gen VDD VSS BIAS_EN GR G0 G1 G2 G3 G4 G5 RAMP

* REFERENCE, BETA MULTIPLIER IN WEAK INVERSION
* The pair runs in weak inversion, so the current goes as n*kT/q*ln(8)/R and rises
* with temperature, as the short-channel path device needs for its gm. A pair in
* strong inversion gives 1/(mu*R^2), which starved the slow corners.
* PMOS mirror long, so its two drain voltages barely skew the ratio
XMP1 bias_n bias_p VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.44u pd=133.44u
XMP2 bias_p bias_p VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.44u pd=133.44u
* W/L 16 at about 10 uA, gate near 0.23 V at tt
XMN1 bias_n bias_n VSS VSS sg13_lv_nmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
* 8 x XMN1, same 8 um fingers, so no width effect enters the ratio
XMN2 bias_p bias_n degenerate VSS sg13_lv_nmos w=256u l=2u ng=32 as=87.04p ad=87.04p ps=533.76u pd=533.76u
* 9.7 kohm: sets the path current, 2.05 mA a slice device at tt, 1.22 mA at ss_cold
XRS degenerate VSS VSS rppd w=1u l=37.5u

* START-UP
* weak pull-up, under 1 uA
XMS1 kick VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* running reference holds kick near VSS
XMS2 kick bias_n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* dead reference: pull bias_p down, bias_n up
XMS3 bias_p kick bias_n VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TARGET, 1:1 COPY OF THE REFERENCE
XMT1 target_tail bias_n VSS VSS sg13_lv_nmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
* cascode, keeps XMT1 off the target node's voltage
XMT2 target VDD target_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* unit rppd 3.97 kohm, four in series: drop about 0.19 V at tt
XRT1 VDD target_a VSS rppd w=1u l=15.2u
XRT2 target_a target_b VSS rppd w=1u l=15.2u
XRT3 target_b target_c VSS rppd w=1u l=15.2u
XRT4 target_c target VSS rppd w=1u l=15.2u

* REPLICA SLICE, 1:5 OF A SLICE DEVICE
* 6.4 um of the path's 32 um at the same L
* drain 0.12 to 0.20 V below VDD at the four corners
XMR drain GR replica_source VSS sg13_lv_nmos w=6.4u l=0.2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
* series switch held on, 1:5 of the path's 40 um
XMRS replica_source VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* eight units in parallel: 32 x the target current at the same drop
XRD1 VDD drain VSS rppd w=1u l=15.2u
XRD2 VDD drain VSS rppd w=1u l=15.2u
XRD3 VDD drain VSS rppd w=1u l=15.2u
XRD4 VDD drain VSS rppd w=1u l=15.2u
XRD5 VDD drain VSS rppd w=1u l=15.2u
XRD6 VDD drain VSS rppd w=1u l=15.2u
XRD7 VDD drain VSS rppd w=1u l=15.2u
XRD8 VDD drain VSS rppd w=1u l=15.2u

* LEVEL SHIFT INTO THE AMPLIFIER'S RANGE
* matched followers; length sets the shift, tail and pair share the headroom
XMF1 VDD target target_shifted VSS sg13_lv_nmos w=1.5u l=6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMF2 VDD drain drain_shifted VSS sg13_lv_nmos w=1.5u l=6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* half the reference current each
XMF3 target_shifted bias_n VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMF4 drain_shifted bias_n VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* ERROR AMPLIFIER, ONE STAGE INTO VCTRL
* tail 2 x reference
XMA5 tail bias_p VDD VDD sg13_lv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.88u pd=266.88u
* drain above target (replica short of current) lowers VCTRL
XMA1 VCTRL drain_shifted tail tail sg13_lv_pmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
XMA2 mirror target_shifted tail tail sg13_lv_pmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
* long mirror, for gain
XMA3 mirror mirror VSS VSS sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA4 VCTRL mirror VSS VSS sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* INJECTION, 1:1 INTO EACH NODE
* the seven gates (920 um2 of MOS capacitance) are the loop's dominant pole
* W*L 132 um2: pair offset about 0.17 mV sigma on 1.46 kohm; W/L 27 stays saturated over the floor at ss, 1.08 V, 85 C, bcs
XMIR GR VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u
XMI0 G0 VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u
XMI1 G1 VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u
XMI2 G2 VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u
XMI3 G3 VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u
XMI4 G4 VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u
XMI5 G5 VCTRL VDD VDD sg13_lv_pmos w=60u l=2.2u ng=4 as=20.4p ad=20.4p ps=122.72u pd=122.72u

* INJECTION FLOOR, 2.5 REFERENCE CURRENTS OUT OF EVERY NODE
* keeps VCTRL off VDD - |Vtp| where the gate DC meets the baseband common mode (ff, 1.32 V, -40 C);
* 4 um long, so each sink's mismatch moves its node by about 0.2 mV sigma
XMLR GR bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u
XML0 G0 bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u
XML1 G1 bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u
XML2 G2 bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u
XML3 G3 bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u
XML4 G4 bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u
XML5 G5 bias_n VSS VSS sg13_lv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u

* ENABLE RAMP
XME1 enable_bar BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME2 enable_bar BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 175 kohm into about 4 pF: gates fall 90 to 10 % in 200 ns or more
XRR enable_bar RAMP VSS rppd w=1u l=680u
XCR VSS RAMP VSS VSS sg13_lv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* SINKS, PATH NODES ONLY
* GR keeps its bias, so the loop does not fight the sinks; 16 um holds the gates near 0.03 to 0.06 V,
* where the baseband peak leaves well under 0.1 mA a side
XMK0 G0 RAMP VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMK1 G1 RAMP VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMK2 G2 RAMP VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMK3 G3 RAMP VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMK4 G4 RAMP VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XMK5 G5 RAMP VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

.ends bias_gen
