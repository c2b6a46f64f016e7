* stand-in typical corner with bit 3 of the trim dac too weak
.param cscale=1 w3=6.5
.temp 27
.param vdd=1.2
