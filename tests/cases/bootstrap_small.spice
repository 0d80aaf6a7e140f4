* two subcircuits for the bootstrap stress tests; only bootstrap's transistors count

.subckt other a b vss
xm1 a b a vss sg13_lv_nmos w=1u l=0.13u
.ends other

.subckt bootstrap vin a p1 vdd vss
* main switch over two lines
xswitch a gate vin vss sg13_lv_nmos w=4u
+ l=0.13u ng=2  $ 2 um fingers
xtop gate p1 top top sg13_lv_pmos w=1u l=0.13u
xboost top vin cap_cmim w=10u l=10u
xload_gate gate vss cparasitic c=1f
.ends bootstrap
