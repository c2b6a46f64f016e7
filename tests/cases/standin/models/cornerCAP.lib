* stand-in corner library: the tank capacitance of each section
.lib cap_typ
.param cscale=1
.endl cap_typ
.lib cap_wcs
.param cscale=1.1
.endl cap_wcs
.lib cap_bcs
.param cscale=0.9
.endl cap_bcs
