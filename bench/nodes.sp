* ota node voltages at the operating points of the headroom bench
.include ../spice/core.spice

.param vdd=1.2
.param vout=0.55
.param vcm=0.75

vsup vdd 0 {vdd}
vvcm inp 0 dc {vcm}
iiref vdd iref 20u
xcore inp inn out iref vdd 0 core

* bench-only dc loop of headroom.sp, out held at vout
vshift shifted out {vcm-vout}
lloop shifted inn 1T
copen inn 0 1
cload out 0 0.5p
.nodeset v(out)={vout} v(inn)={vcm} v(xcore.xota.tail)=0.3 v(xcore.xota.mir)=0.38
.nodeset v(xcore.xota.fold1)={vdd-0.22} v(xcore.xota.fold2)={vdd-0.22}

.control
op
let node_fold1_v = v(xcore.xota.fold1)
let node_fold2_v = v(xcore.xota.fold2)
let node_mir_v = v(xcore.xota.mir)
let node_src1_v = v(xcore.xota.src1)
let node_src2_v = v(xcore.xota.src2)
let node_ncas_v = v(xcore.xota.ncas)
let node_pcas_v = v(xcore.xota.pcas)
let node_tail_v = v(xcore.xota.tail)
let node_vbn_v = v(xcore.vbn)
let node_vbnc_v = v(xcore.vbnc)
let node_vbp_v = v(xcore.vbp)
let node_vbpc_v = v(xcore.vbpc)
let node_inn_v = v(inn)
let node_out_v = v(out)
echo "node_fold1_v = $&node_fold1_v"
echo "node_fold2_v = $&node_fold2_v"
echo "node_mir_v = $&node_mir_v"
echo "node_src1_v = $&node_src1_v"
echo "node_src2_v = $&node_src2_v"
echo "node_ncas_v = $&node_ncas_v"
echo "node_pcas_v = $&node_pcas_v"
echo "node_tail_v = $&node_tail_v"
echo "node_vbn_v = $&node_vbn_v"
echo "node_vbnc_v = $&node_vbnc_v"
echo "node_vbp_v = $&node_vbp_v"
echo "node_vbpc_v = $&node_vbpc_v"
echo "node_inn_v = $&node_inn_v"
echo "node_out_v = $&node_out_v"
.endc

.end
