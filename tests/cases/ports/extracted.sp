* the hierarchy's mcc as a flat extraction names it
.subckt mcc A B VDD VSS
X1 A B xa_s VSS sg13_lv_nmos w=0.5u l=1u
X2 xa_s B A VSS sg13_lv_nmos w=0.5u l=1u
X3 VDD B xb_s VSS sg13_lv_nmos w=1u l=1u
X4 B A VDD VDD sg13_lv_pmos w=1u l=1u
X5 VSS B VSS VSS sg13_lv_nmos w=1u l=1u
X6 A VSS cap_cmim w=10u l=10u
X7 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
X8 VSS VSS B VSS sg13_lv_nmos w=1u l=1u
.ends mcc
