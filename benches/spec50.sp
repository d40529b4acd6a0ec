pohx6 output spectrum, fLO 50 MHz
.param flo=50e6 tgrid=5p periods=1
.include benches/spectrum.inc
.end
