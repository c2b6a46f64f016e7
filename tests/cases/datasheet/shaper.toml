include = "tests/cases/datasheet/shaper.limits.toml"

[[cell]]
name = "mcc"
layout = "build/gds/mcc.gds"
parasitics = "c"

[[spec]]
name = "out_dc"
figure = "function.out_dc_ratio"
min = 0.46
max = 0.54

[[spec]]
name = "stability"
figure = "stability.pm_deg"
min = 45
unit = "deg"
at = {cel = ["3p", "8p"]}
