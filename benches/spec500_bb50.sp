pohx6 output spectrum, fLO 500 MHz, fBB 50 MHz
.param flo=500e6 tgrid=1p periods=1
.include benches/spectrum.inc
.include benches/dut_held.inc
.param lo_per_bb=10
.end
