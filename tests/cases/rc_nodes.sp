* two rc nodes of known pole, the second with twice the capacitance
i1 0 n1 dc 0 ac 0
r1 n1 0 1k
c1 n1 0 1p
i2 0 n2 dc 0 ac 0
r2 n2 0 1k
c2 n2 0 2p

.control
set wr_vecnames
set wr_singlescale
alter i1 acmag=1
ac dec 40 1meg 100g
let z = v(n1)
wrdata rc_1p.txt z
alter i1 acmag=0
alter i2 acmag=1
ac dec 40 1meg 100g
let z = v(n2)
wrdata rc_2p.txt z
.endc
.end
