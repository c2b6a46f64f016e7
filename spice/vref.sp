* vref: 0.72 vdd reference
.subckt vref VDD VSS REF
xrtop VDD REF VSS rppd w=0.5u l=60u
xrbot REF VSS VSS rppd w=0.5u l=155u
xcdec REF VSS cap_cmim w=70u l=70u
.ends vref
