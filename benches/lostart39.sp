lostart39: LO generator start-up from reset release with a 3.9 GHz clock

.param rst_phase=0.5
.param fclk=3.9e9
* step limit: only cycles are counted, and 20 ps gave the same counts as 2 ps at every corner
.param tmax=20p
.include benches/lostart.inc
.end
