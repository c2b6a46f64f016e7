* stand-in corner whose capacitance the trim dac cannot bring down far enough
.param cscale=3 w3=8
.temp 27
.param vdd=1.2
