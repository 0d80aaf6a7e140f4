* ota
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss

* 19 fingers against the reference's 2, about 230 uA at vds near 0.35 v
xm0 tail vbn vss vss sg13_lv_nmos w=85.5u l=0.5u ng=19

* gm/id near 17 at 115 uA, gm 2.0 ms; l 0.3 um for the lower threshold
xm1 fold1 inp tail vss sg13_lv_nmos w=40u l=0.3u ng=10
xm2 fold2 inn tail vss sg13_lv_nmos w=40u l=0.3u ng=10

* 11 times the bias copy, 225 uA; width capped by the folding-node pole
xm3 fold1 vbp vdd vdd sg13_lv_pmos w=110u l=0.3u ng=22
xm4 fold2 vbp vdd vdd sg13_lv_pmos w=110u l=0.3u ng=22

* gm/id near 16 at 110 uA; l 0.2 um keeps cgs off the folding node
xm5 mir vbpc fold1 vdd sg13_lv_pmos w=66u l=0.2u ng=12
xm6 out vbpc fold2 vdd sg13_lv_pmos w=66u l=0.2u ng=12

* gm/id near 18 at 110 uA, vdss 0.13 v for the bottom stack
xm7 mir vbnc src1 vss sg13_lv_nmos w=66u l=0.5u ng=12
xm8 out vbnc src2 vss sg13_lv_nmos w=66u l=0.5u ng=12

* gm/id near 16 at 110 uA; width capped by the mirror-node pole
xm9 src1 mir vss vss sg13_lv_nmos w=42u l=0.5u ng=12
xm10 src2 mir vss vss sg13_lv_nmos w=42u l=0.5u ng=12

* wire loads
xcf1 fold1 vss cparasitic c=5f
xcf2 fold2 vss cparasitic c=5f
xcmir mir vss cparasitic c=5f

.ends ota
