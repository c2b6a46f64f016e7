* The cells of bench function
* mcc, extracted by Magic
.subckt mcc PORT1 PORT2
.ends
