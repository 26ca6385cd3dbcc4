# SPECIFICATION
set block search_case
set spec ../../../signoff/opamp10.limits.toml

# TOPOLOGY AND BIAS
set input pmos
set vcm 0.45
set input_range {0.2 0.65}
set ibias 20e-6
set finger_um 5


# COMPENSATION
set wiring ../../../designs/allowance.wiring.tcl
set spec_margin 0.1
