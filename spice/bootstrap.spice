* bootstrap

.subckt bootstrap vin a p1 p1b p1ab vdd vss

* main switch
xswitch a gate vin vss sg13_lv_nmos w=40u l=0.13u ng=10  $ 4 um fingers; 24 to 30 ohm over 0.3 to 0.8 V at ss_cold

* boost capacitor, top plate on the boosted side
* the switch's body effect takes gate charge from the boost as vin rises, so the capacitor is about
* 20 times the 62 fF gate: the boost stays at 91 to 93 % of vdd and Ron within 6.4 ohm over the range
xboost top bottom cap_cmim w=30u l=30u  $ 1.35 pF

* charge in hold
* the bottom plate is held by p1ab: it stays grounded until p1a rises, so the gate charges from the
* top plate without pulling the bottom plate below vss. p1a's early fall pulls the bottom plate to
* about 0.2 V and the top plate to within 0.07 V of vdd before p1b pulls the gate down, and until then
* xbottom and xinput draw up to 2.2 mA from vin
xcharge top gate vdd top sg13_lv_pmos w=3u l=0.13u  $ top plate back within 1 mV of vdd 6 ns into the hold at ss_cold
xbottom bottom p1ab vss vss sg13_lv_nmos w=6u l=0.13u  $ bottom plate dips 80 mV at ff while the gate charges

* boost in track
xinput bottom gate vin vss sg13_lv_nmos w=4u l=0.13u  $ lifts the bottom plate to vin once the gate is up
xtop gate pgate top top sg13_lv_pmos w=4u l=0.13u  $ gate up within 0.5 ns at ss_cold; wider pulls the bottom plate lower
xstart pgate p1 bottom vss sg13_lv_nmos w=1u l=0.13u  $ pgate only drives xtop's gate
xkeep pgate gate bottom vss sg13_lv_nmos w=0.5u l=0.13u  $ holds pgate at vin once xstart can no longer pass it
xrelease pgate p1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ turns xtop off in hold

* start-up
* after a power-up in track the capacitor holds no charge and its bottom plate rides up with the top
* plate, so the gate stays low and the switch open until the first hold. while the gate is below vdd
* less a threshold, the sense pair pulls request up and xempty grounds the bottom plate, so the
* capacitor takes a partial charge in track (doc/notes/bootstrap-start-up.rst). the cascode on off_mid
* keeps xsense's drain within reach of the boosted gate
xsense sense gate vdd vdd sg13_lv_pmos w=2u l=0.13u  $ outweighs xrequest_off with the gate near vdd/2 at ss_cold
xsense_cascode request off_mid sense vdd sg13_lv_pmos w=2u l=0.13u  $ as xsense
xrequest_off request vdd vss vss sg13_lv_nmos w=0.15u l=4u  $ a few uA; request falls within 2 ns of the gate rising
xempty bottom request vss vss sg13_lv_nmos w=1u l=0.13u  $ small beside xinput, which it fights while request falls

* gate pull-down in hold
* the cascode keeps the boosted gate off xoff's drain
xoff_cascode gate vdd off_mid vss sg13_lv_nmos w=6u l=0.13u  $ gate falls through vdd/2 about 50 ps after p1 at ff
xoff off_mid p1b vss vss sg13_lv_nmos w=6u l=0.13u  $ equal to the cascode

* wire and well loads
xload_top top vss cparasitic c=5f  $ n-wells of xcharge and xtop, top plate wire
xload_gate gate vss cparasitic c=5f  $ wire along the switch fingers
xload_bottom bottom vss cparasitic c=12f  $ metal5 bottom plate about 11f, wire

.ends bootstrap
