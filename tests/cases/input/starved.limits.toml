kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {cload = 10e-12, ibias_scale = 1.0}

# ROWS
# opamp10's rows at tt, but for a current row that no sizing can meet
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
name = "current"
figure = "supply.idd_ua"
max = 40
unit = "uA"
