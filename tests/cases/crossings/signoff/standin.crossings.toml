include = "signoff/standin.toml"

# One crossing that holds, one whose supply is too low for GBW, and one
# whose deck fails on purpose
[[corner]]
name = "hot_high"
process = "ss"
vdd = 2.75
temp = 125
params = {cload = 10e-12, ibias_scale = 1.0, broken = 0}

[[corner]]
name = "cold_low"
process = "ff"
vdd = 2.0
temp = -40
params = {cload = 10e-12, ibias_scale = 1.0, broken = 0}

[[corner]]
name = "broken"
process = "sf"
vdd = 2.5
temp = -40
params = {cload = 10e-12, ibias_scale = 1.0, broken = 1}
