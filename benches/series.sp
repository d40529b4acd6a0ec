pohx6 slice transfer: gate DC from the bias, drain current against gate voltage
.include benches/series.inc
.end
