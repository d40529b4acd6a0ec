lostart: LO generator start-up from reset release, six pre-drivers and their loads

.param rst_phase=0.5
.param fclk=3e9
* step limit: 5 ps keeps the duty, skew and edges within about 1 ps of a 2 ps run (tt, ss_hot)
.param tmax=5p
.include benches/lostart.inc
.end
