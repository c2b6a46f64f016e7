* The cells of bench ac
* mcc, extracted by Magic
.subckt mcc PORT1 PORT2
.ends
