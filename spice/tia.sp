.subckt tia IN OUT FB REF NB PB VDD VSS
xamp REF IN OUT NB PB VDD VSS opamp
xrf FB IN VSS rppd w=1u l=153.7u $ 40 kohm, about 0.64 pA/rtHz
xcf FB IN cap_cmim w=19.4u l=19.4u $ 0.57 pF, rf*cf pole at 7 MHz
.ends tia
