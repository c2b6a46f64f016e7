* The cells of bench noise
* mcc, extracted by Magic
.subckt mcc PORT1 PORT2
.ends
