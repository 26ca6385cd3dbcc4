include = "signoff/standin.limits.toml"

[library]
cells = ["standin"]
layout = ""
schematic = "cells/{cell}.spice"

[spice]
include = ["cells/design.spice"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "slew"
deck = "benches/slew.sp"
