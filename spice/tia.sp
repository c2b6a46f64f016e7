.subckt tia IN OUT FB REF NB PB VDD VSS
xamp REF IN OUT NB PB VDD VSS opamp
xrf FB IN VSS rppd w=1u l=311.4u $ 80 kohm, about 0.45 pA/rtHz
xrs VDD IN VSS rppd w=1u l=396.4u $ 101.8 kohm, its 0.28 vdd drives a current through rf that holds the output at 0.5 vdd
xcf FB IN cap_cmim w=12.8u l=12.8u $ 0.25 pF, pole near 8 MHz, holds the gain at 4.2 to 5.8 MHz within 1% of the class A opamp's with 0.28 pF
.ends tia
