.include spice/pohx6.spice

.param lo_per_bb=32
.param fbb={flo/lo_per_bb} tclk={1/(6*flo)} tbb={lo_per_bb/flo}
.param tset=50n tstop={tset+periods*tbb} tmax={tclk/30}
.param theta=60
.param tclkedge=37.5p tpinedge=125p trst=1n
.param rpar={20*2*3.14159265*flo*1e-6}
.csparam tset={tset}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tgrid={tgrid}

VDD vdd 0 {vdd}

* BASEBAND, 0.2 V peak a leg about 0.6 V, I = cos, Q = sin, 200 ohm a leg
VBIP sbip 0 sin(0.6 0.2 {fbb} 0 0 {theta+90})
VBIN sbin 0 sin(0.6 0.2 {fbb} 0 0 {theta+270})
VBQP sbqp 0 sin(0.6 0.2 {fbb} 0 0 {theta})
VBQN sbqn 0 sin(0.6 0.2 {fbb} 0 0 {theta+180})
RBIP sbip bbip 200
RBIN sbin bbin 200
RBQP sbqp bbqp 200
RBQN sbqn bbqn 200

* CLOCK, 6 fLO, 30 ps 10-90 % edges, 50 ohm a side
VCLKP sclkp 0 pulse(0 {vdd} {tclk/4} {tclkedge} {tclkedge} {tclk/2-tclkedge} {tclk})
VCLKN sclkn 0 pulse({vdd} 0 {tclk/4} {tclkedge} {tclkedge} {tclk/2-tclkedge} {tclk})
RCLKP sclkp clkp 50
RCLKN sclkn clkn 50

* RESET PULSE AND ENABLE, 100 ps 10-90 % edges, 1 kohm
VRST srst 0 pwl(0 {vdd} {trst} {vdd} {trst+tpinedge} 0)
VEN sen 0 {vdd}
RRST srst rst 1k
REN sen en 1k

* CHOKES, LOAD AND PADS
LCHP vdd chp 1u
RCHP chp outp 0.5
RPARP vdd outp {rpar}
LCHN vdd chn 1u
RCHN chn outn 0.5
RPARN vdd outn {rpar}
RLOAD outp outn 100
CPADP outp 0 150f
CPADN outn 0 150f

.control
save outp outn vdd vdd#branch
tran $&tgrid $&tstop $&tset $&tmax
meas tran supply_current avg i(vdd) from=$&tset to=$&tstop
meas tran supply_voltage avg v(vdd) from=$&tset to=$&tstop
meas tran drain_peak max v(outp) from=$&tset to=$&tstop
let power = -supply_current*supply_voltage*1000
echo "power_mw = $&power"
echo "drain_peak_v = $&drain_peak"
linearize v(outp) v(outn)
let vdiff = v(outp)-v(outn)
wrdata vdiff.txt vdiff
.endc
