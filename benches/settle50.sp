pohx6 settling record, two baseband periods, fLO 50 MHz
.param flo=50e6 tgrid=5p periods=2
.include benches/spectrum.inc
.end
