pohx6 output spectrum, fLO 50 MHz
.param flo=50e6 tgrid=5p periods=1
.include benches/spectrum.inc
.include benches/dut_held.inc
* the chokes' 20 ns start error needs 70 ns to settle under -60 dBc at 50 MHz
.param tset=70n
.end
