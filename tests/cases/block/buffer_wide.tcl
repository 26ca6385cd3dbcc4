# SPECIFICATION
set block buffer_wide
set spec buffer_wide.limits.toml

# TOPOLOGY AND BIAS
set input pmos
set vcm 0.45
set input_range {0.2 0.65}
set ibias 20e-6
set finger_um 5

# OPERATING POINTS
# The choices of opamp10, so that only the load and its corner differ
set gmid {input 12 load 9 cs 10 source 8 tail 8}
set longest {input 1.5 load 4 cs 1 source 4}

# COMPENSATION
# 0.2 of the 22 pF load is 21.35 MIM units, whose nearest whole count 21
# is odd, so the sizer has to take the even 22.
set cc_ratio 0.2
set wiring ../../../designs/allowance.wiring.tcl

# Predicted GBW and slew are held this far beyond their rows.
set spec_margin 0.1
