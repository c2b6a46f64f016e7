* stand-in fast corner
.param cscale=0.9 w3=8
.option seed=1
.temp 85
.param vdd=1.32
