* stand-in design parameters
.param vcm = 0.45
.param ibias = 20e-6
.param vlow = 0.2
.param vhigh = 0.65
