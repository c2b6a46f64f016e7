* an mcc with a port that the deck has no level for
.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS CN1 CN2 CPL TEST
X0 CN1 VSS cap_cmim l=36.5u w=36.5u
X2 CN2 VSS cap_cmim l=36.5u w=36.5u
X3 VDD CPL VSS rppd l=15.8u w=4u b=0
X4 CPL VSS VSS rppd l=40.8u w=4u b=0
.ends mcc
