* stand-in corner library with empty sections
.lib dio_tt
.endl dio_tt
.lib dio_ss
.endl dio_ss
.lib dio_ff
.endl dio_ff
