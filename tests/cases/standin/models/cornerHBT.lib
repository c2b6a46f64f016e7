* stand-in corner library with empty sections
.lib hbt_typ
.endl hbt_typ
.lib hbt_wcs
.endl hbt_wcs
.lib hbt_bcs
.endl hbt_bcs
