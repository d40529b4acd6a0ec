pohx6 output spectrum, fLO 1 GHz
.param flo=1e9 tgrid=1p periods=1
.include benches/spectrum.inc
.include benches/dut_held.inc
.end
