pohx6 baseband combiner: gain, phase, leg loads and image sequence
.include benches/combiner.inc
.end
