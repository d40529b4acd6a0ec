ringrec: LO ring recovery from forced states and from a clock that starts after reset

* CASES: 0 RING 000000, 1 111111, 2 101010, 3 100000 (CLOCK FROM T = 0, RST LOW);
* 4 RING 000000, RST PULSED WHILE THE CLOCK IS STOPPED, CLOCK FROM 1 US AFTER RST FALLS
.param ring_case=0
.param fclk=3e9
.param tclk={1/fclk}
.param tramp=37.5p
.param late={ring_case==4}
.param trstfall=15n
.param tfirst={tclk/2+late*(trstfall+1u)}
.param tstop={tfirst+38*tclk}
* step limit: only cycles are counted, and 20 ps gave the same counts as 2 ps at ss_hot;
* case 4 runs at 200 ps throughout, for its microsecond without a clock, with the same count
.param tmax={20p+late*180p}

* FORCED RING STATE, PHASES P0..P5
.param s0={(ring_case==1)+(ring_case==2)+(ring_case==3)}
.param s1={ring_case==1}
.param s2={(ring_case==1)+(ring_case==2)}
.param s3={ring_case==1}
.param s4={(ring_case==1)+(ring_case==2)}
.param s5={ring_case==1}

* CLOCK: COMPLEMENTARY, 30 PS 10-90 EDGES, 50 OHM; CLKP LOW UNTIL IT STARTS
VCKP clkp_source 0 PULSE(0 {vdd} {tfirst-tramp/2} {tramp} {tramp} {tclk/2-tramp} {tclk})
VCKN clkn_source 0 PULSE({vdd} 0 {tfirst-tramp/2} {tramp} {tramp} {tclk/2-tramp} {tclk})
* RESET PULSE IN CASE 4 ONLY, ENABLE HIGH THROUGHOUT; 100 PS EDGES, 1 KOHM
VRST rst_source 0 PWL(0 0 5n 0 5.125n {late*vdd} {trstfall-62.5p} {late*vdd} {trstfall+62.5p} 0)

.include benches/lo_fixture.inc

* HELD IN THE FORCED STATE DURING THE OPERATING POINT
.ic v(xlo.q0)={s0*vdd} v(xlo.qb0)={vdd-s0*vdd}
.ic v(xlo.q1)={s1*vdd} v(xlo.qb1)={vdd-s1*vdd}
.ic v(xlo.q2)={s2*vdd} v(xlo.qb2)={vdd-s2*vdd}
.ic v(xlo.q3)={s3*vdd} v(xlo.qb3)={vdd-s3*vdd}
.ic v(xlo.q4)={s4*vdd} v(xlo.qb4)={vdd-s4*vdd}
.ic v(xlo.q5)={s5*vdd} v(xlo.qb5)={vdd-s5*vdd}
* synchronisers settled with RST low and EN high, pre-driver latches enabled
.ic v(xlo.s1)=0 v(xlo.s1b)={vdd} v(xlo.s2)=0 v(xlo.s2b)={vdd} v(xlo.pre)=0 v(xlo.preb)={vdd}
.ic v(xlo.e1)={vdd} v(xlo.e1b)=0 v(xlo.e2)={vdd} v(xlo.e2b)=0
.ic v(xd0.en)={vdd} v(xd1.en)={vdd} v(xd2.en)={vdd} v(xd3.en)={vdd} v(xd4.en)={vdd} v(xd5.en)={vdd}
* controller in its state with EN high: both latches of every flop, as it holds them while the clock is stopped
.ic v(xctrl.xen_meta.net5)={vdd} v(xctrl.xen_meta.net4)={vdd} v(xctrl.xen_meta.net2)=0 v(xctrl.xen_meta.net1)=0 v(xctrl.xen_meta.net6)=0
.ic v(xctrl.xen_sync.net5)={vdd} v(xctrl.xen_sync.net4)={vdd} v(xctrl.xen_sync.net2)=0 v(xctrl.xen_sync.net1)=0 v(xctrl.xen_sync.net6)=0
.ic v(xctrl.xflag_meta.net5)=0 v(xctrl.xflag_meta.net4)=0 v(xctrl.xflag_meta.net2)={vdd} v(xctrl.xflag_meta.net1)={vdd} v(xctrl.xflag_meta.net6)={vdd}
.ic v(xctrl.xflag_mid.net5)=0 v(xctrl.xflag_mid.net4)=0 v(xctrl.xflag_mid.net2)={vdd} v(xctrl.xflag_mid.net1)={vdd} v(xctrl.xflag_mid.net6)={vdd}
.ic v(xctrl.xflag_sync.net5)=0 v(xctrl.xflag_sync.net4)=0 v(xctrl.xflag_sync.net2)={vdd} v(xctrl.xflag_sync.net1)={vdd} v(xctrl.xflag_sync.net6)={vdd}
.ic v(xctrl.xdrv_en_b.net5)=0 v(xctrl.xdrv_en_b.net4)=0 v(xctrl.xdrv_en_b.net2)={vdd} v(xctrl.xdrv_en_b.net1)={vdd} v(xctrl.xdrv_en_b.net6)={vdd}

.save v(clkp) v(rst) v(vdd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
.tran 2p {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
wrdata lo_pattern.txt v(clkp) v(rst) v(vdd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5)
.endc
.end
