* stand-in corner library with empty sections
.lib res_typ
.endl res_typ
.lib res_wcs
.endl res_wcs
.lib res_bcs
.endl res_bcs
