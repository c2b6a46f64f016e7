* ideal corner
.temp 50
.param vdd=1.08
