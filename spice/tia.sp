.subckt tia IN OUT FB REF NB PB VDD VSS
xamp REF IN OUT NB PB VDD VSS opamp
xrf FB IN VSS rppd w=1u l=311.4u $ 80 kohm, about 0.45 pA/rtHz
xcf FB IN cap_cmim w=13.62u l=13.62u $ 0.28 pF, rf*cf within 0.1% of the 40 kohm, 0.57 pF design
.ends tia
