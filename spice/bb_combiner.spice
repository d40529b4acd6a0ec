* I/Q to six-phase baseband combiner, rppd, DC-coupled
*
* Node Gk = weighted mean of the four legs, phase k*60 deg for I = cos, Q = sin.
* Every node sees 1.366 unit conductances, so all six have the same Thevenin
* resistance and the same common-mode weight. Phases 0 and 180 take their
* make-up from both Q legs equally, so every leg carries 2.049 units (equal
* leg loads, no I/Q amplitude error through the 200 ohm source).
* Unit resistor 2.0 kohm: node Thevenin 1.46 kohm, leg load 0.98 kohm.
* Signal resistors are 1 um wide (70 ohm of heads plus 256.9 ohm/um), so their
* ratios track. The make-up resistors of nodes 0 and 3 are 0.5 um wide (140 ohm
* plus 507.8 ohm/um): their body capacitance, not their ratio, set the image,
* and at 1 um it shifted those two nodes by 0.17 deg (-56 dBc).

.subckt bb_combiner BBIP BBIN BBQP BBQN GR G0 G1 G2 G3 G4 G5 VSS

* NODE 0, 0 deg: I main 1.0245, I opposite 0.0245, each Q 0.1585
XR0A BBIP G0 VSS rppd w=1u l=7.326u
XR0B BBIN G0 VSS rppd w=0.5u l=160.482u
XR0C BBQP G0 VSS rppd w=0.5u l=24.573u
XR0D BBQN G0 VSS rppd w=0.5u l=24.573u

* NODE 1, 60 deg: I 0.5, -Q 0.866
XR1A BBIP G1 VSS rppd w=1u l=15.298u
XR1B BBQN G1 VSS rppd w=1u l=8.717u

* NODE 2, 120 deg: -I 0.5, -Q 0.866
XR2A BBIN G2 VSS rppd w=1u l=15.298u
XR2B BBQN G2 VSS rppd w=1u l=8.717u

* NODE 3, 180 deg: mirror of node 0
XR3A BBIN G3 VSS rppd w=1u l=7.326u
XR3B BBIP G3 VSS rppd w=0.5u l=160.482u
XR3C BBQP G3 VSS rppd w=0.5u l=24.573u
XR3D BBQN G3 VSS rppd w=0.5u l=24.573u

* NODE 4, 240 deg: -I 0.5, Q 0.866
XR4A BBIN G4 VSS rppd w=1u l=15.298u
XR4B BBQP G4 VSS rppd w=1u l=8.717u

* NODE 5, 300 deg: I 0.5, Q 0.866
XR5A BBIP G5 VSS rppd w=1u l=15.298u
XR5B BBQP G5 VSS rppd w=1u l=8.717u

* CM COPY FOR THE BIAS LOOP: 4 x 0.3415 units
XRGA BBIP GR VSS rppd w=1u l=22.524u
XRGB BBIN GR VSS rppd w=1u l=22.524u
XRGC BBQP GR VSS rppd w=1u l=22.524u
XRGD BBQN GR VSS rppd w=1u l=22.524u

.ends bb_combiner
