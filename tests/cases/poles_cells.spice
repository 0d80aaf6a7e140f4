* ota stand-in with known node poles: fold1 159.2, fold2 318.3, mir 79.6, src1 636.6, src2 1273 mhz
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss
r1 fold1 0 1k
c1 fold1 0 1p
r2 fold2 0 1k
c2 fold2 0 0.5p
r3 mir 0 2k
c3 mir 0 1p
r4 src1 0 500
c4 src1 0 0.5p
r5 src2 0 250
c5 src2 0 0.5p
.ends ota

.subckt core inp inn out iref vdd vss
xota inp inn out vbn vbnc vbp vbpc vdd vss ota
rbias iref vss 10k
.ends core
