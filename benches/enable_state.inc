.param tlo={1/flo}
.csparam tlo={tlo}
.csparam ten_off={ten_off}
.csparam tstop={tstop}

* SUPPLY, FROM SUPPLY_START TO VDD IN 1 US
VDD vdd 0 pwl(0 {supply_start} 1u {vdd})

* BIAS_EN: HIGH, FALLING AT TEN_OFF
VEN enable_source 0 pwl(0 {vdd} {ten_off} {vdd} {ten_off+100p} 0)
REN enable_source bias_en 1k

* BASEBAND HELD AT THE WINDOWS' START VALUE, 200 OHM A LEG
VBIP sbip 0 {0.6+0.2*sin((theta+90)*3.14159265/180)}
VBIN sbin 0 {0.6+0.2*sin((theta+270)*3.14159265/180)}
VBQP sbqp 0 {0.6+0.2*sin(theta*3.14159265/180)}
VBQN sbqn 0 {0.6+0.2*sin((theta+180)*3.14159265/180)}
RBIP sbip bbip 200
RBIN sbin bbin 200
RBQP sbqp bbqp 200
RBQN sbqn bbqn 200

* RING OUTPUTS, STOPPED LOW
* The clock reaches the bias only through the detector, and each window sets the
* detector's integrators itself, so the clock is left out here.
RP0 0 p0 200
RP1 0 p1 200
RP2 0 p2 200
RP3 0 p3 200
RP4 0 p4 200
RP5 0 p5 200
CW_P0 p0 0 10f
CW_P1 p1 0 10f
CW_P2 p2 0 10f
CW_P3 p3 0 10f
CW_P4 p4 0 10f
CW_P5 p5 0 10f

.include benches/bias_fixture.inc
