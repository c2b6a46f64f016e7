* stand-in typical corner
.param cscale=1 w3=8
.temp 27
.param vdd=1.2
