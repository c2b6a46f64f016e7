* stand-in corner library: the dac's third bit at its full weight in every section
.lib mos_tt
.param w3=8
.endl mos_tt
.lib mos_ss
.param w3=8
.endl mos_ss
.lib mos_ff
.param w3=8
.endl mos_ff
