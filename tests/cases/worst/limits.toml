# Three corners and one row of each kind for the worst-corner report

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "integration_range"
figure = "reset.range_v"
min = 1.6
unit = "V"

[[spec]]
name = "fullscale_current"
figure = "transfer.i_fs_ua"
min = 0.5
max = 2.0
unit = "uA"

[[spec]]
name = "conveyor_iq"
figure = "quiescent.iq_ua"
max = 5
unit = "uA"

[[spec]]
name = "fpn"
figure = "fpn.pair_pct"
max = 1.5
unit = "%"
samples = 40
statistic = "sigma"

[[spec]]
name = "stability"
figure = "step.overshoot_pct"
max = 10
unit = "%"
at = {ccol = ["10f", "1p"]}

[[spec]]
name = "settling"
stretch = true
figure = "settle.t_settle_us"
max = 2
unit = "us"

[[spec]]
name = "pitch_x"
stretch = true
figure = "pixel.width_um"
max = 15
unit = "um"
