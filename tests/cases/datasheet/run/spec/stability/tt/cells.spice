* The cells of bench stability
* bias
.subckt bias VDD VSS NB PB
.ends
