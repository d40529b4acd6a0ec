XDUT vdd 0 bbip bbin bbqp bbqn clkp clkn rst outp outn en en ck gates_low pohx6_analog

* RUNNING START
* EN is high for the whole run, so the controller's outputs equal EN and the IP runs without
* its gate-level netlist. The operating point is taken with paths 0 and 1 on and the baseband
* at 60 deg, where they draw no differential current, so the chokes start near their running
* current. The clock is static in the operating point, so one clock-loss integrator would sit
* charged and hold the bias off: both start cleared.
.ic v(xdut.l0)=0 v(xdut.l1)=0
+ v(xdut.l2)={vdd} v(xdut.l3)={vdd} v(xdut.l4)={vdd} v(xdut.l5)={vdd}
.ic v(xdut.xmon.stuck_low)=0 v(xdut.xmon.stuck_high)=0
