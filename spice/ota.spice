* ota
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss

* 44 fingers against the reference's 2, about 510 uA at vds near 0.3 v; the input pair's current
* went up with the output load for less noise at the same loop ugf
xm0 tail vbn vss vss sg13_lv_nmos w=198u l=0.5u ng=44

* gm/id near 19 at 255 uA, gm 4.8 ms; l 0.2 um takes a third more gm than 0.3 um at half the gate
* capacitance on x, and the width keeps vgs below that of the earlier 0.3 um pair; 32 fingers make
* sixteen units each for the common centroid
xm1 fold1 inp tail vss sg13_lv_nmos w=96u l=0.2u ng=32
xm2 fold2 inn tail vss sg13_lv_nmos w=96u l=0.2u ng=32

* 19 times the bias copy, 390 uA, so 135 uA for each cascode branch. the kit gives these pmos 1.8
* times the thermal noise per gm of the input pair at any length, so they are kept at the vdsat that
* the top stack allows and their current no higher than the folding-node pole needs
xm3 fold1 vbp vdd vdd sg13_lv_pmos w=190u l=0.3u ng=38
xm4 fold2 vbp vdd vdd sg13_lv_pmos w=190u l=0.3u ng=38

* gm/id near 16 at 135 uA; l 0.2 um keeps cgs off the folding node
xm5 mir vbpc fold1 vdd sg13_lv_pmos w=78u l=0.2u ng=12
* gm/id near 18 at 135 uA; l 0.13 um keeps the top booster's load small
xm6 out pcas fold2 vdd sg13_lv_pmos w=78u l=0.13u ng=12

* gm/id near 18 at 135 uA, vdss 0.13 v for the bottom stack
xm7 mir vbnc src1 vss sg13_lv_nmos w=78u l=0.5u ng=12
* gm/id near 20 at 135 uA, vdss 0.12 v; l 0.3 um halves the bottom booster's load
xm8 out ncas src2 vss sg13_lv_nmos w=78u l=0.3u ng=12

* gm/id near 16 at 135 uA; l 0.25 um for a third of the gate area on the mirror node, whose pole
* costs the hold loop most at ss with bcs capacitors, -40 C; the boosted output keeps the gain
xm9 src1 mir vss vss sg13_lv_nmos w=24.6u l=0.25u ng=12
xm10 src2 mir vss vss sg13_lv_nmos w=24.6u l=0.25u ng=12

* bottom booster
* three fingers of m3, 35 uA
xm11 btail vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3
* gm/id near 17 at 18 uA, loop ugf 330 to 500 mhz into m8's gate
xm12 bfold1 src1 btail vdd sg13_lv_pmos w=9u l=0.13u ng=2
xm13 bfold2 src2 btail vdd sg13_lv_pmos w=9u l=0.13u ng=2
* three fingers of the tail reference, 30 uA
xm14 bfold1 vbn vss vss sg13_lv_nmos w=13.5u l=0.5u ng=3
xm15 bfold2 vbn vss vss sg13_lv_nmos w=13.5u l=0.5u ng=3
* below m7 density at 12 uA, so the sinks keep their vds
xm16 bmir vbnc bfold1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xm17 ncas vbnc bfold2 vss sg13_lv_nmos w=8u l=0.5u ng=2
* below m5 density at 12 uA; l 0.13 um for the folding-node pole
xm18 bmir vbpc bsrc1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm19 ncas vbpc bsrc2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
* gm/id near 17 at 12 uA, vdss 0.15 v under the cascodes
xm20 bsrc1 bmir vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xm21 bsrc2 bmir vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2

* top booster
* four fingers of the tail reference, 54 uA; the input pair's gm against its folding sources sets the
* noise that the booster puts on fold2
xm22 ttail vbn vss vss sg13_lv_nmos w=18u l=0.5u ng=4
* 27 uA each into m6's gate; l 0.13 um adds little to the folding nodes. 8 um halves the offset that
* m4 carries; a longer pair cost the booster loops their margin
xm23 tfold1 fold1 ttail vss sg13_lv_nmos w=8u l=0.13u ng=2
xm24 tfold2 fold2 ttail vss sg13_lv_nmos w=8u l=0.13u ng=2
* four fingers of m3, 41 uA, 14 uA for each cascode branch
xm25 tfold1 vbp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4
xm26 tfold2 vbp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4
* m5's length below its density at 14 uA; at 0.13 um the threshold rises and xm25 leaves saturation at ss
xm27 tmir vbpc tfold1 vdd sg13_lv_pmos w=12u l=0.2u ng=2
xm28 pcas vbpc tfold2 vdd sg13_lv_pmos w=12u l=0.2u ng=2
* below m7 density at 14 uA, so the sinks keep their vds
xm29 tmir vbnc tsrc1 vss sg13_lv_nmos w=12u l=0.5u ng=2
xm30 pcas vbnc tsrc2 vss sg13_lv_nmos w=12u l=0.5u ng=2
* gm/id near 18 at 14 uA; l 0.2 um lifts tmir for xm29's vds
xm31 tsrc1 tmir vss vss sg13_lv_nmos w=6u l=0.2u ng=2
xm32 tsrc2 tmir vss vss sg13_lv_nmos w=6u l=0.2u ng=2
* 90 fF on m6's gate holds the booster's loop ugf where its doubled input gm would take it past its margin
xccomp vdd pcas cap_cmim w=7.75u l=7.75u
* 30 fF on m8's gate, for the bottom booster's margin at ss_cold
xccompb ncas vss cap_cmim w=4.5u l=4.5u

* 2.1 pF on out beside the adc's 0.5 pF: the hold and track noise fall with the load while the larger
* input gm keeps the loop ugf. 37.35 um rather than 37.4 um gives back to the hold loop the 6 fF that
* the sampler's open track-load switch and its stub put on out
xcload out vss cap_cmim w=37.35u l=37.35u
* 2 pF on vcm: grounds m1's gate above the reference's source resistance, which would otherwise
* carry the tail's noise and phase into the loop
xcvcm inp vss cap_cmim w=36.5u l=36.5u

.ends ota
