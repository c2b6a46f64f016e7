kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "fc_trim"
figure = "trim.fc_mhz"
min = 4.9
max = 5.1
unit = "MHz"
at = {vdd = 1.2, temp = 27}

[[spec]]
name = "bw"
figure = "ac.bw_mhz"
min = 2.6
max = 3.6
unit = "MHz"

[[spec]]
name = "ripple_tight"
figure = "ac.ripple_db"
max = 0.5
unit = "dB"
stretch = true

[[spec]]
name = "noise"
figure = "noise.in_pa"
max = 4.0
unit = "pA/rtHz"

[[spec]]
name = "supply"
figure = "supply.idd_ma"
max = 2.4
unit = "mA"
corners = ["tt"]
reason = "the specification sets the supply current at the typical corner only"

[[spec]]
name = "model_fc"
figure = "model.fc_error_pct"
max = 2.0
unit = "%"

[[spec]]
name = "trim_yield"
figure = "yield.yield_pct"
min = 99
unit = "%"
stretch = true
corners = ["tt"]
reason = "the model's Monte Carlo draws the process spread itself"
