.subckt tia IN OUT FB REF NB PB VDD VSS
xamp REF IN OUT NB PB VDD VSS opamp
xrf FB IN VSS rppd r=80k
xrs VDD IN VSS rppd r=100k $ level shift
.ends tia
