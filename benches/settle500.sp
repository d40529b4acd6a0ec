pohx6 settling record, two baseband periods, fLO 500 MHz
.param flo=500e6 tgrid=1p periods=2
.include benches/spectrum.inc
.include benches/dut_held.inc
.end
