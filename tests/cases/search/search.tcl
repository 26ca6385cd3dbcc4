# SPECIFICATION
set block search_case
set spec ../../../signoff/opamp10.limits.toml

# TOPOLOGY AND BIAS
set input pmos
set vcm 0.45
set input_range {0.2 0.65}
set ibias 20e-6
set finger_um 5

# SEARCH
# Two counts of Cc and two caps on the load's length, of which the gain
# step takes 1 um either way
set search {
    cc_units {8 10}
    gmid {input 8 load 9 cs 13 source 8}
    longest {input 1.5 load {1 4} cs 0.5 source 1.5}
}
set objective current
set point ../../../build/tests/search/case.point.tcl

# COMPENSATION
set wiring ../../../designs/allowance.wiring.tcl
set spec_margin 0.1
