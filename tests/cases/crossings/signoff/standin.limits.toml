kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {cload = 10e-12, ibias_scale = 1.0, broken = 0}

[[corner]]
name = "tt_low"
process = "tt"
vdd = 2.25
temp = 27
params = {cload = 10e-12, ibias_scale = 1.0, broken = 0}

# ROWS
[[spec]]
name = "gbw"
figure = "loop.gbw_mhz"
min = 10
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "slew"
figure = "slew.sr_vus"
min = 10
unit = "V/us"

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 80
unit = "dB"
stretch = true
