.subckt shaper IN OUT CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
xbias VDD VSS NB PB bias
xvref VDD VSS REF vref
xtia IN TIA TIA REF NB PB VDD VSS tia
xrpu VDD PORT1 VSS rppd r=40k
xrpd PORT1 VSS VSS rppd r=10k
xrsu VDD PORT2 VSS rppd r=80k
xrsd PORT2 VSS VSS rppd r=20k
xlines NB PB VDD VSS lines
xmcc PORT1 PORT2 VDD VSS CPL mcc
xdac CODE4 CODE0 VDD VSS dac
xbuf PORT2 OUT NB VDD VSS buffer
cwp1 PORT1 VSS 30f
.ends shaper
