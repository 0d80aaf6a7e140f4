* flat core stand-in, the ota's nets named xota_NET, with the same node poles as poles_cells.spice
.subckt core inp inn out iref vdd vss
R0 xota_fold1 vss 1k
C0 xota_fold1 vss 1p
R1 xota_fold2 vss 1k
C1 xota_fold2 vss 0.5p
R2 xota_mir vss 2k
C2 xota_mir vss 1p
R3 xota_src1 vss 500
C3 xota_src1 vss 0.5p
R4 xota_src2 vss 250
C4 xota_src2 vss 0.5p
R5 iref vss 10k
.ends core
