kind = "analog"
kit = "sky130"

# CORNERS
# One corner, the low supply at typical process. The load of 22 pF with
# cc_ratio 0.2 asks for 21.35 MIM units of 206.05 fF, which rounds to
# the odd 21, so step 1 has to take the even 22. The sizer gave the
# sources M5, M7 and M8 216 fingers for it, more than 200, in four rows.
[[corner]]
name = "tt_low"
process = "tt"
vdd = 2.25
temp = 27
params = {cload = 22e-12, ibias_scale = 1.0}

# ROWS
[[spec]]
name = "gbw"
figure = "loop.gbw_mhz"
min = 10
unit = "MHz"
about = "unity-gain frequency of the loop gain, unity-gain buffer"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin from the loop-gain probe"

[[spec]]
name = "slew"
figure = "slew.sr_vus"
min = 10
unit = "V/us"
about = "slower of the rising and falling edges"

[[spec]]
name = "current"
figure = "supply.idd_ua"
max = 800
unit = "uA"
about = "total supply current, reference branch included"

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 80
unit = "dB"
stretch = true
about = "open-loop DC gain"
