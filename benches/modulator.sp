* gulchop modulator at +0.5 V DC
.param u=0.5
.include ../spice/modulator.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include modulator_bench.inc
.end
