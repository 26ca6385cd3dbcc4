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
[[spec]]
name = "gbw"
figure = "loop.gbw_mhz"
min = 10
max = 9.999
unit = "MHz"
