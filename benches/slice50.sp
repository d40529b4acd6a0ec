pohx6 slice level chain, fLO 50 MHz
.param flo=50e6
.include benches/slice.inc
.end
