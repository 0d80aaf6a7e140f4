* ota
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss

* 19 fingers against the reference's 2, about 220 uA at vds near 0.3 v
xm0 tail vbn vss vss sg13_lv_nmos w=85.5u l=0.5u ng=19

* gm/id near 13 at 110 uA, gm 1.5 ms, holds the loop ugf near 250 mhz; l 0.3 um for the lower threshold;
* eight fingers make four units each for the common centroid
xm1 fold1 inp tail vss sg13_lv_nmos w=18u l=0.3u ng=8
xm2 fold2 inn tail vss sg13_lv_nmos w=18u l=0.3u ng=8

* 11 times the bias copy, 225 uA; width capped by the folding-node pole
xm3 fold1 vbp vdd vdd sg13_lv_pmos w=110u l=0.3u ng=22
xm4 fold2 vbp vdd vdd sg13_lv_pmos w=110u l=0.3u ng=22

* gm/id near 16 at 115 uA; l 0.2 um keeps cgs off the folding node
xm5 mir vbpc fold1 vdd sg13_lv_pmos w=66u l=0.2u ng=12
* gm/id near 18 at 115 uA; l 0.13 um keeps the top booster's load near 20 ff
xm6 out pcas fold2 vdd sg13_lv_pmos w=66u l=0.13u ng=12

* gm/id near 18 at 115 uA, vdss 0.13 v for the bottom stack
xm7 mir vbnc src1 vss sg13_lv_nmos w=66u l=0.5u ng=12
* gm/id near 20 at 115 uA, vdss 0.12 v; l 0.3 um halves the bottom booster's load
xm8 out ncas src2 vss sg13_lv_nmos w=66u l=0.3u ng=12

* gm/id near 16 at 115 uA; width capped by the mirror-node pole
xm9 src1 mir vss vss sg13_lv_nmos w=42u l=0.5u ng=12
xm10 src2 mir vss vss sg13_lv_nmos w=42u l=0.5u ng=12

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
* two fingers of the tail reference, 27 uA
xm22 ttail vbn vss vss sg13_lv_nmos w=9u l=0.5u ng=2
* loop ugf 290 to 410 mhz into m6's gate; l 0.13 um adds little to the folding nodes. 8 um halves the
* offset that m4 carries; a longer pair cost the booster loops their margin
xm23 tfold1 fold1 ttail vss sg13_lv_nmos w=8u l=0.13u ng=2
xm24 tfold2 fold2 ttail vss sg13_lv_nmos w=8u l=0.13u ng=2
* three fingers of m3, 31 uA
xm25 tfold1 vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3
xm26 tfold2 vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3
* m5's length below its density at 17 uA; at 0.13 um the threshold rises and xm25 leaves saturation at ss
xm27 tmir vbpc tfold1 vdd sg13_lv_pmos w=12u l=0.2u ng=2
xm28 pcas vbpc tfold2 vdd sg13_lv_pmos w=12u l=0.2u ng=2
* below m7 density at 17 uA, so the sinks keep their vds
xm29 tmir vbnc tsrc1 vss sg13_lv_nmos w=12u l=0.5u ng=2
xm30 pcas vbnc tsrc2 vss sg13_lv_nmos w=12u l=0.5u ng=2
* gm/id near 18 at 17 uA; l 0.2 um lifts tmir for xm29's vds
xm31 tsrc1 tmir vss vss sg13_lv_nmos w=6u l=0.2u ng=2
xm32 tsrc2 tmir vss vss sg13_lv_nmos w=6u l=0.2u ng=2
* 31 fF on m6's gate; the drawn pcas and booster nodes took the loop to 43 deg at ff_hot without it
xccomp vdd pcas cap_cmim w=4.5u l=4.5u

.ends ota
