* known loop for the loop-gain measurement
g1 0 n1 fb 0 1m
r1 n1 0 100k
c1 n1 0 1p
e2 drv 0 n1 0 -1
ro drv a 500
vi a b dc 0 ac 0
ii 0 b dc 0 ac 0
rl b 0 10k
cl b 0 0.5p
rf1 b fb 1k
rf2 fb 0 9k
cf fb 0 0.2p

.control
set wr_vecnames
set wr_singlescale
alter vi acmag=1
ac dec 50 1e3 1e10
let va = v(a)
let vb = v(b)
alter vi acmag=0
alter ii acmag=1
ac dec 50 1e3 1e10
let ib = i(vi)
let va = ac1.va
let vb = ac1.vb
wrdata loop_case.txt va vb ib
.endc
.end
