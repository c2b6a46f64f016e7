* netlist of a shaper run: the blocks and the mcc from its own file
.subckt bias VDD VSS NB PB
.ends bias
.subckt dac CODE4 CODE3 CODE2 CODE1 CODE0 VPT STD STX PL NB PB VDD VSS
.ends dac
.include mcc.sp
