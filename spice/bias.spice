* bias
.subckt bias iref vbn vbnc vbp vbpc vdd vss

* two tail fingers, 20 uA
xmnr nr iref vss vss sg13_lv_nmos w=9u l=0.5u ng=2
* m7 density, holds the vds of xmnr near that of the tail
xmnrc iref vbnc nr vss sg13_lv_nmos w=12u l=0.5u ng=2
* iref and vbn are separate ports, so an always-on pass device joins them and filters the tail gate
xmfil iref vdd vbn vss sg13_lv_nmos w=2u l=0.13u ng=1

* vbp branch
* copy of xmnr, 20 uA
xms1 ns1 vbn vss vss sg13_lv_nmos w=9u l=0.5u ng=2
* copy of xmnrc
xms1c vbp vbnc ns1 vss sg13_lv_nmos w=12u l=0.5u ng=2
* two fingers of the 22 in m3, 20 uA
xmpr pr vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
* m5 density, holds the vds of xmpr at that of m3
xmprc vbp vbpc pr vdd sg13_lv_pmos w=12u l=0.2u ng=2

* vbpc branch
* copy of xmnr, 20 uA
xms2 ns2 vbn vss vss sg13_lv_nmos w=9u l=0.5u ng=2
* copy of xmnrc
xms2c vbpc vbnc ns2 vss sg13_lv_nmos w=12u l=0.5u ng=2
* triode drop of 0.16 to 0.22 v over the corners, which becomes the vds of m3 and m4; narrowed
* until m3 and m4 keep vdsat under booster offset at the slow corners
xmpdb pd vbpc vdd vdd sg13_lv_pmos w=5.0u l=1u ng=1
* m5 density, so vbpc sits one vsg of m5 below the folding nodes
xmpdt vbpc vbpc pd vdd sg13_lv_pmos w=12u l=0.2u ng=2

* vbnc branch
* copy of xmpr, 20 uA
xmps ps vbp vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
* copy of xmprc
xmpsc vbnc vbpc ps vdd sg13_lv_pmos w=12u l=0.2u ng=2
* m7 density, so vbnc sits one vgs of m8 above the mirror drains
xmndt vbnc vbnc nd vss sg13_lv_nmos w=12u l=0.5u ng=2
* triode drop of 0.14 to 0.21 v over the corners, which becomes the vds of m9 and m10; narrowed as xmpdb
xmndb nd vbnc vss vss sg13_lv_nmos w=2.2u l=1u ng=1

* start-up
* the cascoded sinks have a zero-current state with vbnc low and iref pulled high; this device lifts
* vbnc out of it and sits at vgs near -0.15 v once biased
xmst vdd iref vbnc vss sg13_lv_nmos w=1u l=0.5u ng=1

* decoupling, 0.6 pf each
xcbn vbn vss cap_cmim w=20u l=20u
xcbnc vbnc vss cap_cmim w=20u l=20u
xcbp vdd vbp cap_cmim w=20u l=20u
xcbpc vdd vbpc cap_cmim w=20u l=20u

.ends bias
