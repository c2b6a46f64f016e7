* tt temp=27 vdd=1.2
.lib models/cornerMOSlv.lib mos_tt
.lib models/cornerMOShv.lib mos_tt
.lib models/cornerRES.lib res_typ
.lib models/cornerCAP.lib cap_typ
.lib models/cornerHBT.lib hbt_typ
.lib models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
