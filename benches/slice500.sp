pohx6 slice level chain, fLO 500 MHz
.param flo=500e6
.include benches/slice.inc
.end
