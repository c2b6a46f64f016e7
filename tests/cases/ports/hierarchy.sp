* an mcc of two copies of one half cell, with a dummy
.subckt half P N VDD VSS
xm1 P N s VSS sg13_lv_nmos w=1u l=1u
xm2 N VSS VSS VSS sg13_lv_nmos w=1u l=1u
xm3 VDD P VDD VDD sg13_lv_pmos w=1u l=1u
xm4 N P VDD VDD sg13_lv_pmos w=1u l=1u
.ends half
.subckt mcc A B VDD VSS
xa A B VDD VSS half
xb VDD B VDD VSS half w=2u
X9 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
xc A VSS cap_cmim w=10u l=10u
.ends mcc
