* headroom
.include ../spice/core.spice

.param vdd=1.2
.param vout=0.55
.param vcm=0.75

vsup vdd 0 {vdd}
vvcm inp 0 {vcm}
iiref vdd iref 20u
xcore inp inn out iref vdd 0 core

* dc-only unity loop, out held at vout
vshift shifted out {vcm-vout}
lloop shifted inn 1T
cload out 0 0.5p
.nodeset v(out)={vout} v(inn)={vcm} v(xcore.xota.tail)=0.3 v(xcore.xota.mir)=0.38
.nodeset v(xcore.xota.fold1)={vdd-0.22} v(xcore.xota.fold2)={vdd-0.22}

.control
op
let tail = 1000*(@n.xcore.xota.xm0.nsg13_lv_nmos[vds] - @n.xcore.xota.xm0.nsg13_lv_nmos[vdss])
let m1 = 1000*(@n.xcore.xota.xm1.nsg13_lv_nmos[vds] - @n.xcore.xota.xm1.nsg13_lv_nmos[vdss])
let m2 = 1000*(@n.xcore.xota.xm2.nsg13_lv_nmos[vds] - @n.xcore.xota.xm2.nsg13_lv_nmos[vdss])
let m3 = 1000*(@n.xcore.xota.xm3.nsg13_lv_pmos[vds] - @n.xcore.xota.xm3.nsg13_lv_pmos[vdss])
let m4 = 1000*(@n.xcore.xota.xm4.nsg13_lv_pmos[vds] - @n.xcore.xota.xm4.nsg13_lv_pmos[vdss])
let m5 = 1000*(@n.xcore.xota.xm5.nsg13_lv_pmos[vds] - @n.xcore.xota.xm5.nsg13_lv_pmos[vdss])
let m6 = 1000*(@n.xcore.xota.xm6.nsg13_lv_pmos[vds] - @n.xcore.xota.xm6.nsg13_lv_pmos[vdss])
let m7 = 1000*(@n.xcore.xota.xm7.nsg13_lv_nmos[vds] - @n.xcore.xota.xm7.nsg13_lv_nmos[vdss])
let m8 = 1000*(@n.xcore.xota.xm8.nsg13_lv_nmos[vds] - @n.xcore.xota.xm8.nsg13_lv_nmos[vdss])
let m9 = 1000*(@n.xcore.xota.xm9.nsg13_lv_nmos[vds] - @n.xcore.xota.xm9.nsg13_lv_nmos[vdss])
let m10 = 1000*(@n.xcore.xota.xm10.nsg13_lv_nmos[vds] - @n.xcore.xota.xm10.nsg13_lv_nmos[vdss])
echo "margin_m1_mv = $&m1"
echo "margin_m2_mv = $&m2"
echo "margin_m3_mv = $&m3"
echo "margin_m4_mv = $&m4"
echo "margin_m5_mv = $&m5"
echo "margin_m6_mv = $&m6"
echo "margin_m7_mv = $&m7"
echo "margin_m8_mv = $&m8"
echo "margin_m9_mv = $&m9"
echo "margin_m10_mv = $&m10"
echo "tail_margin_mv = $&tail"
.endc

.end
