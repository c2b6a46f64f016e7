* mcc as the extraction writes it, cut down to its passives and one transistor
.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS CN1 CN2 CPL
X0 CN1 VSS cap_cmim l=36.5u w=36.5u
X1 CN1 VSS cap_cmim l=36.5u w=36.5u
X2 CN2 VSS cap_cmim l=36.5u w=36.5u
X3 VDD CPL VSS rppd l=15.8u w=4u b=0
X4 CPL
+ VSS VSS rppd l=40.8u w=4u b=0
X5 xv1_sfp xv1_sfn VSS rppd l=0.5u w=2.7u b=0
X6 PORT1 CN1 xv1_sfn VSS sg13_lv_nmos w=5u l=0.8u
C0 CN1 VSS 1f
.ends mcc
