set block opamp10
set spec ../../../signoff/opamp10.limits.toml
set input pmos
set vcm 0.45
set input_range {0.2 0.65}
set ibias 20e-6
set finger_um 5
set gmid {input 12 load 9 cs 10 source 8 tail 8}
set longest {input 1.5 load 4 cs 1 source 4}
set wiring ../../../designs/allowance.wiring.tcl
set spec_margin 0.1
