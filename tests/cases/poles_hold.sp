known hold loop for the pole bench, the loop of tian_loop.sp around dc levels
.include poles_cells.spice

vsup vdd 0 1.2
vref vcm 0 0.75
vlevel level 0 0.55
vxref xref 0 0.75
xcore vcm x drive iref vdd 0 core

* out at 0.55 v and x at 0.75 v leave every element without dc current
g1 0 n1 x vcm 1m
r1 n1 0 100k
c1 n1 0 1p
e2 drv level n1 0 -1
ro drv drive 500
vprobe drive out dc 0 ac 0
iprobe 0 out dc 0 ac 0
rl out level 10k
cl out 0 0.5p
vfb shifted out dc 0.2
rf1 shifted x 1k
rf2 x xref 9k
cf x 0 0.2p

.control
op
.endc
.end
