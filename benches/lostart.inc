* TIMING
.param tclk={1/fclk}
.param tramp=37.5p
.param tfirst={tclk/2}
.param nreset=4
.param trelease={tfirst+nreset*tclk+rst_phase*tclk}
.param tstop={trelease+38*tclk}

* CLOCK: COMPLEMENTARY, 30 PS 10-90 EDGES, 50 OHM
VCKP clkp_source 0 PULSE(0 {vdd} {tfirst - tramp/2} {tramp} {tramp} {tclk/2 - tramp} {tclk})
VCKN clkn_source 0 PULSE({vdd} 0 {tfirst - tramp/2} {tramp} {tramp} {tclk/2 - tramp} {tclk})
* RESET RELEASED AT RST_PHASE OF A PERIOD, ENABLE HIGH THROUGHOUT; 100 PS EDGES, 1 KOHM
VRST rst_source 0 PWL(0 {vdd} {trelease - 62.5p} {vdd} {trelease + 62.5p} 0)

.include benches/lo_fixture.inc

.save v(clkp) v(rst) v(vdd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) i(vgen) i(vdrv)
.tran 2p {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
wrdata lo_pattern.txt v(clkp) v(rst) v(vdd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) i(vgen) i(vdrv)
.endc
