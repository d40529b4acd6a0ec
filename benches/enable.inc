.param fbb={flo/lo_per_bb} tclk={1/(6*flo)}
.param tclkedge=37.5p tpinedge=125p
.param rpar={20*2*3.14159265*flo*1e-6}

VDD vdd 0 {vdd}

* BASEBAND, 0.2 V PEAK A LEG ABOUT 0.6 V, I = COS, Q = SIN, 200 OHM A LEG
VBIP sbip 0 sin(0.6 0.2 {fbb} 0 0 {theta+90})
VBIN sbin 0 sin(0.6 0.2 {fbb} 0 0 {theta+270})
VBQP sbqp 0 sin(0.6 0.2 {fbb} 0 0 {theta})
VBQN sbqn 0 sin(0.6 0.2 {fbb} 0 0 {theta+180})
RBIP sbip bbip 200
RBIN sbin bbin 200
RBQP sbqp bbqp 200
RBQN sbqn bbqn 200

* CLOCK, 6 FLO, 30 PS 10-90 % EDGES, 50 OHM A SIDE, FIRST EDGE AT TCLOCK
VCLKP sclkp 0 pulse(0 {vdd} {tclock+tclk/4} {tclkedge} {tclkedge} {tclk/2-tclkedge} {tclk})
VCLKN sclkn 0 pulse({vdd} 0 {tclock+tclk/4} {tclkedge} {tclkedge} {tclk/2-tclkedge} {tclk})
RCLKP sclkp clkp 50
RCLKN sclkn clkn 50

* RESET AND ENABLE THROUGH 1 KOHM, SOURCES SET PER WINDOW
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

XDUT vdd 0 bbip bbin bbqp bbqn clkp clkn rst en outp outn pohx6
