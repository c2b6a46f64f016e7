.subckt lines NB PB PL STX STD VPT NB_FILTERED PB_FILTERED PL_FILTERED STX_FILTERED STD_FILTERED VPT_FILTERED VDD VSS

* series resistors, 320 kohm each, 80 kohm on NB and PB
* the lines feed gates only, and their leakage drops under 1 mV across a resistor at fast
xrnb NB NB_FILTERED VSS rppd w=2u l=635u
xrpb PB PB_FILTERED VSS rppd w=2u l=635u
xrpl PL PL_FILTERED VSS rppd w=0.5u l=635u
xrstx STX STX_FILTERED VSS rppd w=0.5u l=635u
xrstd STD STD_FILTERED VSS rppd w=0.5u l=635u
xrvpt VPT VPT_FILTERED VSS rppd w=0.5u l=635u

* 8 pF to the rail each line is referred to, pole near 62 kHz (75 kHz at res_bcs/cap_bcs)
* NB and PB feed the tails and loads whose drains swing, so they get 32 pF behind a quarter of the resistance:
* the same pole, a quarter of the impedance at the band
* the bottom plate (MINUS) sits on the rail
xcnb1 NB_FILTERED VSS cap_cmim w=73u l=73u
xcnb2 NB_FILTERED VSS cap_cmim w=73u l=73u
xcnb3 NB_FILTERED VSS cap_cmim w=73u l=73u
xcnb4 NB_FILTERED VSS cap_cmim w=73u l=73u
xcpb1 PB_FILTERED VDD cap_cmim w=73u l=73u
xcpb2 PB_FILTERED VDD cap_cmim w=73u l=73u
xcpb3 PB_FILTERED VDD cap_cmim w=73u l=73u
xcpb4 PB_FILTERED VDD cap_cmim w=73u l=73u
xcpl PL_FILTERED VDD cap_cmim w=73u l=73u
xcstx STX_FILTERED VSS cap_cmim w=73u l=73u
xcstd STD_FILTERED VSS cap_cmim w=73u l=73u
xcvpt VPT_FILTERED VSS cap_cmim w=73u l=73u

* wire loads
cwnb NB_FILTERED VSS 50f
cwpb PB_FILTERED VSS 50f
cwpl PL_FILTERED VSS 50f
cwstx STX_FILTERED VSS 50f
cwstd STD_FILTERED VSS 50f
cwvpt VPT_FILTERED VSS 50f
.ends lines
