pohx6 switching series, one path device's current over an LO period at DC gate voltages
.include spice/bb_combiner.spice
.include spice/bias_gen.spice
.include spice/lo_drv.spice
.include spice/pu_core.spice
.param flo=500e6
.include benches/switching.inc
.end
