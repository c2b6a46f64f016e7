.subckt vref VDD VSS REF
* 120k in all for 10 uA at 1.2 V, both legs 1u wide so that the ratio tracks
xrtop VDD REF VSS rppd w=1u l=129u
xrbot REF VSS VSS rppd w=1u l=332.2u
* 50 pF on the 24k source resistance puts the pole at 130 kHz (160 kHz at res_bcs/cap_bcs)
xcdec1 REF VSS cap_cmim w=75u l=75u
xcdec2 REF VSS cap_cmim w=75u l=75u
xcdec3 REF VSS cap_cmim w=75u l=75u
xcdec4 REF VSS cap_cmim w=75u l=75u
xcdec5 REF VSS cap_cmim w=75u l=75u
xcdec6 REF VSS cap_cmim w=75u l=75u
.ends vref
