include = "tests/cases/characteristics_limits.toml"
name = "bench"

[library]
cells = ["amp", "core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "core"
layout = "build/core.gds"  # drawn

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "residual"
figure = "trim.residual_mv"
unit = "mV"
max = 1
samples = 3
corners = ["tt", "slow", "fast"]

[[spec]]
name = "margin"
figure = "loop.margin_deg"
unit = "deg"
min = 60
samples = 3
corners = ["tt", "slow", "fast"]

[[spec]]
name = "amp_gain"
figure = "amp_ac.gain"
cell = "amp"
unit = "V/V"
min = 1
stretch = true
