pohx6 output spectrum, fLO 200 MHz
.param flo=200e6 tgrid=2p periods=1
.include benches/spectrum.inc
.include benches/dut_held.inc
.end
