* The cells of bench trim
* mcc, extracted by Magic
.subckt mcc PORT1 PORT2
.ends
