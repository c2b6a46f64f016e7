* stand-in corner library with empty sections
.lib mos_tt
.endl mos_tt
.lib mos_ss
.endl mos_ss
.lib mos_ff
.endl mos_ff
