* The cells of bench supply
* mcc, extracted by Magic
.subckt mcc PORT1 PORT2
.ends
