# SPECIFICATION
set block nmos_binding
set spec ../../../signoff/opamp10.limits.toml

# TOPOLOGY AND BIAS
# The nmos-input variant is sized for its netlist only. At 2.25 V its
# input must sit high enough for M1 and M2 to keep VDS above node 1 and
# low enough for the tail sink to stay saturated, which leaves a step of
# 0.35 V.
set input nmos
set vcm 1.6
set input_range {1.4 1.75}
set ibias 20e-6
set finger_um 5

# OPERATING POINTS
# MR stays an nfet with its gate on VDD, so its VGS is M6's VSG. M6 at
# gm/ID 6 and L of 0.5 um keeps that VSG high enough for MR's Rz to stay
# within the window of gm6·Rz at every corner.
set gmid {input 12 load 9 cs 6 source 8 tail 8}
set longest {input 1.5 load 4 cs 0.5 source 4}

# COMPENSATION
set cc_ratio 0.2
set wiring ../../../designs/allowance.wiring.tcl

# Predicted GBW and slew are held this far beyond their rows.
set spec_margin 0.1

# The NMOS-input variant held to every binding row
set study 0
