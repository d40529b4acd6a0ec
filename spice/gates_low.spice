.subckt gates_low VDD VSS RAMP BIAS_EN LOW

* RAMP LEVEL
* bias_gen's sinks hold every gate at its off level once the enable ramp is near its top, so
* the flag is taken from the ramp. The first inverter switches high, near 0.6 to 0.7 VDD, and
* its long NMOS keeps the crossbar current small while the ramp rises slowly through it.
XR1 ramp_bar RAMP VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak against XR2: high threshold
XR2 ramp_bar RAMP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XR1

* LOW = NOR(RAMP_BAR, BIAS_EN)
* The ramp falls slowly once the bias is enabled again, so the enable itself clears the flag at
* once, before the gates can rise.
XN1 nor_mid BIAS_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one flop input and its wire
XN2 LOW ramp_bar nor_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XN1
XN3 LOW ramp_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XN1
XN4 LOW BIAS_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XN1

.ends gates_low
