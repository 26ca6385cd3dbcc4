# SPECIFICATION
set block opamp10
set spec ../signoff/opamp10.limits.toml
set crossings ../signoff/opamp10.crossings.toml

# TOPOLOGY AND BIAS
set input pmos
set vcm 0.45
set input_range {0.2 0.65}
set ibias 20e-6
set finger_um 5

# SEARCH
# The search sizes every point of this grid and keeps the one of least
# current that holds every binding row by the spec margin.
# - L6 stops at 1 um, where the study of this topology found that more
#   length cost more phase margin than it gained.
# - The pair stops at 1.5 um, where its fT at gm/ID 12 is 134 MHz at
#   ss_125, four times the GBW of the fastest corner.
# - The sources stop at 1.5 um. With 4 um allowed the gain step took 3 um,
#   and M7 grew from 162 to 344 fingers for 1.0 dB more DC gain.
# - The load takes one gm/ID. Step 8 sizes it to hold node 1 at VGS6, so
#   its gm/ID moves only its share of the gain step. A search of 76b1aa7
#   gave the same result with 6, 9 and 12 at each of its other 864 points.
# - M6 ends at gm/ID 15. At 16 no length reached it at every corner in
#   that search.
set search {
    cc_units {8 10 12 14 16}
    gmid {input {6 8 10} load {9} cs {12 13 14 15} source {6 8 10}}
    longest {input {1 1.5} load {2} cs {0.5 0.8 1} source {1.5}}
}
set objective current
set point opamp10.point.tcl

# COMPENSATION
set wiring opamp10.wiring.tcl

# Predicted GBW and slew are held this far beyond their rows.
set spec_margin 0.1
