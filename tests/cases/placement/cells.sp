* stand-in blocks: each takes a known current from VDD at 1 V
.subckt rppd A B SUB r=1k
r1 A B {r}
.ends rppd

.subckt bias VDD VSS NB PB
r1 VDD VSS 20k
.ends bias

.subckt vref VDD VSS REF
xtop VDD REF VSS rppd r=50k
xbot REF VSS VSS rppd r=50k
.ends vref

.subckt opamp INP INN OUT NB PB VDD VSS
r1 VDD VSS 2.5k
.ends opamp

.subckt lines NB PB VDD VSS
c1 PB VDD 1p
.ends lines

.subckt dac C4 C0 VDD VSS
r1 VDD VSS 8k
.ends dac

.subckt buffer IN OUT NB VDD VSS
r1 VDD VSS 6.25k
.ends buffer

.subckt mcc PORT1 PORT2 VDD VSS CPL
X1 VDD VSS VSS rppd r=1k
X2 VDD CPL VSS rppd r=5k
X3 CPL VSS VSS rppd r=5k
C1 VDD CPL 10f
.ends mcc
