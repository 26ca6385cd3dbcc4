# SPECIFICATION
set block starved
set spec starved.limits.toml

# TOPOLOGY AND BIAS
set input pmos
set vcm 0.45
set input_range {0.2 0.65}
set ibias 20e-6
set finger_um 5

# OPERATING POINTS
# opamp10 as it was chosen by hand before the search
set gmid {input 12 load 9 cs 10 source 8 tail 8}

# The gain step takes no length above these. L6 stops at 1 um, where the
# study of this topology found that more length cost more phase margin
# than it gained. The pair stops at 1.5 um, where its fT at gm/ID 12 is
# 134 MHz at ss_125, four times the GBW of the fastest corner. At 4 um it
# is 16 MHz, below GBW, and its gate charge alone costs phase margin.
# The sources stop at 1.5 um. With 4 um allowed the gain step took 3 um,
# whose share it meets, and M7 grew from 162 to 344 fingers for 1.0 dB
# more DC gain and 21 uA more current at fs_hot_high.
set longest {input 1.5 load 4 cs 1 source 1.5}

# COMPENSATION
set cc_ratio 0.2
set wiring ../../../designs/allowance.wiring.tcl

# Predicted GBW and slew are held this far beyond their rows.
set spec_margin 0.1
