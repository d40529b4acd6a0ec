XDUT vdd 0 bbip bbin bbqp bbqn clkp clkn rst en outp outn pohx6

* RUNNING START
* The operating point is taken with paths 0 and 1 on and the baseband at 60 deg, where they
* draw no differential current, so the chokes start near their running current. The clock is
* static in the operating point, so one clock-loss integrator would sit charged and hold the
* bias off: both start cleared. The EN synchroniser has no reset and settles to EN within two
* LO periods; the ramp is held at its running level for the operating point, so the bias starts
* running whatever state those flops take there.
.ic v(xdut.xanalog.l0)=0 v(xdut.xanalog.l1)=0
+ v(xdut.xanalog.l2)={vdd} v(xdut.xanalog.l3)={vdd} v(xdut.xanalog.l4)={vdd} v(xdut.xanalog.l5)={vdd}
.ic v(xdut.xanalog.xmon.stuck_low)=0 v(xdut.xanalog.xmon.stuck_high)=0
.ic v(xdut.xanalog.ramp)=0
