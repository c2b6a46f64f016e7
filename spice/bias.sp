.subckt bias VDD VSS NB PB

* beta-multiplier core
xn1 NB NB VSS VSS sg13_lv_nmos w=6u l=1u ng=3 $ three copies of the 2u/1u consumer
xn2 PB NB rb VSS sg13_lv_nmos w=24u l=1u ng=12 $ k = 4
xp3 PB PB VDD VDD sg13_lv_pmos w=24u l=1u ng=3 $ three copies of the 8u/1u consumer
xp4 NB PB VDD VDD sg13_lv_pmos w=22.4u l=1u ng=3 $ 7% narrower than xp3 so that both lines give 10 uA with the consumer drain at mid-supply
xrb rb VSS VSS rppd w=2u l=24.5u $ about 3.2 kohm, 28 uA per branch at tt

* leakage sink
* the off device sinks about five times the leakage of xn2. without it the core starts
* from subthreshold leakage alone at ff and 85 c, and a dead start-up would go unnoticed.
xnl NB VSS VSS VSS sg13_lv_nmos w=128u l=1u ng=8

* start-up
xpu start VSS VDD VDD sg13_lv_pmos w=0.5u l=40u $ about 0.4 uA pull-up, the only standing start-up current
xnk start NB VSS VSS sg13_lv_nmos w=2u l=1u
xns PB start NB VSS sg13_lv_nmos w=1u l=0.5u $ pulls pb down and lifts nb while start is high

* line decoupling
xcn NB VSS cap_cmim w=36u l=36u
xcp VDD PB cap_cmim w=36u l=36u

* wire load
crb rb VSS 5f
cstart start VSS 10f
.ends bias
