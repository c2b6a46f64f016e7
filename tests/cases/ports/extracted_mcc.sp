* a few devices of the mcc as the extraction names them, one of each kind of block
.subckt mcc PORT1 PORT2 VPT STD STX PL NB PB VDD VSS CN1 CN2 CPL
X1 xv1_sfn CN1 PORT1 VSS sg13_lv_nmos w=5.06u l=0.8u
X2 CPL PB VDD VDD sg13_lv_pmos w=8u l=1u
X3 xv2_db VPT xv2_ssb VSS sg13_lv_nmos w=5u l=0.5u
X4 CN1 VSS cap_cmim w=37.4u l=37.4u
X5 CN2 VSS cap_cmim w=37.4u l=37.4u
X6 VDD CPL VSS rppd w=4u l=27.59u
X7 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
X8 PORT2 PB VDD VDD sg13_lv_pmos w=8u l=1u
.ends mcc
