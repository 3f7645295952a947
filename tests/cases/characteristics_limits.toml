# Limits of a small test configuration

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain"
unit = "V/V"
min = 1.8
max = 2.2
about = "gain at 10 kHz, |out| over |in|"

[[spec]]
name = "noise"
figure = "noise.noise_pa"
unit = "pA/rtHz"
max = 1.5
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "spread"
figure = "offset.offset_mv"
unit = "mV"
max = 6
samples = 30
statistic = "sigma"

[[spec]]
name = "model"
figure = "model.error_pct"
unit = "%"
max = 10
