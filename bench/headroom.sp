* headroom
.include ../spice/core.spice

.param vdd=1.2
.param vout=0.55
.param vcm=0.75

vsup vdd 0 {vdd}
vvcm inp 0 dc {vcm} ac 1
iiref vdd iref 20u
xcore inp inn out iref vdd 0 core

* bench-only dc unity loop, out held at vout; the shift follows inp, so out stays put in the
* common-mode sweep
vheld held 0 {vout}
eshift shifted out inp held 1
lloop shifted inn 1T
* opens the loop above a microhertz, so ac reads the open-loop gain
copen inn 0 1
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
let m11 = 1000*(@n.xcore.xota.xm11.nsg13_lv_pmos[vds] - @n.xcore.xota.xm11.nsg13_lv_pmos[vdss])
let m12 = 1000*(@n.xcore.xota.xm12.nsg13_lv_pmos[vds] - @n.xcore.xota.xm12.nsg13_lv_pmos[vdss])
let m13 = 1000*(@n.xcore.xota.xm13.nsg13_lv_pmos[vds] - @n.xcore.xota.xm13.nsg13_lv_pmos[vdss])
let m14 = 1000*(@n.xcore.xota.xm14.nsg13_lv_nmos[vds] - @n.xcore.xota.xm14.nsg13_lv_nmos[vdss])
let m15 = 1000*(@n.xcore.xota.xm15.nsg13_lv_nmos[vds] - @n.xcore.xota.xm15.nsg13_lv_nmos[vdss])
let m16 = 1000*(@n.xcore.xota.xm16.nsg13_lv_nmos[vds] - @n.xcore.xota.xm16.nsg13_lv_nmos[vdss])
let m17 = 1000*(@n.xcore.xota.xm17.nsg13_lv_nmos[vds] - @n.xcore.xota.xm17.nsg13_lv_nmos[vdss])
let m18 = 1000*(@n.xcore.xota.xm18.nsg13_lv_pmos[vds] - @n.xcore.xota.xm18.nsg13_lv_pmos[vdss])
let m19 = 1000*(@n.xcore.xota.xm19.nsg13_lv_pmos[vds] - @n.xcore.xota.xm19.nsg13_lv_pmos[vdss])
let m20 = 1000*(@n.xcore.xota.xm20.nsg13_lv_pmos[vds] - @n.xcore.xota.xm20.nsg13_lv_pmos[vdss])
let m21 = 1000*(@n.xcore.xota.xm21.nsg13_lv_pmos[vds] - @n.xcore.xota.xm21.nsg13_lv_pmos[vdss])
let m22 = 1000*(@n.xcore.xota.xm22.nsg13_lv_nmos[vds] - @n.xcore.xota.xm22.nsg13_lv_nmos[vdss])
let m23 = 1000*(@n.xcore.xota.xm23.nsg13_lv_nmos[vds] - @n.xcore.xota.xm23.nsg13_lv_nmos[vdss])
let m24 = 1000*(@n.xcore.xota.xm24.nsg13_lv_nmos[vds] - @n.xcore.xota.xm24.nsg13_lv_nmos[vdss])
let m25 = 1000*(@n.xcore.xota.xm25.nsg13_lv_pmos[vds] - @n.xcore.xota.xm25.nsg13_lv_pmos[vdss])
let m26 = 1000*(@n.xcore.xota.xm26.nsg13_lv_pmos[vds] - @n.xcore.xota.xm26.nsg13_lv_pmos[vdss])
let m27 = 1000*(@n.xcore.xota.xm27.nsg13_lv_pmos[vds] - @n.xcore.xota.xm27.nsg13_lv_pmos[vdss])
let m28 = 1000*(@n.xcore.xota.xm28.nsg13_lv_pmos[vds] - @n.xcore.xota.xm28.nsg13_lv_pmos[vdss])
let m29 = 1000*(@n.xcore.xota.xm29.nsg13_lv_nmos[vds] - @n.xcore.xota.xm29.nsg13_lv_nmos[vdss])
let m30 = 1000*(@n.xcore.xota.xm30.nsg13_lv_nmos[vds] - @n.xcore.xota.xm30.nsg13_lv_nmos[vdss])
let m31 = 1000*(@n.xcore.xota.xm31.nsg13_lv_nmos[vds] - @n.xcore.xota.xm31.nsg13_lv_nmos[vdss])
let m32 = 1000*(@n.xcore.xota.xm32.nsg13_lv_nmos[vds] - @n.xcore.xota.xm32.nsg13_lv_nmos[vdss])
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
echo "margin_m11_mv = $&m11"
echo "margin_m12_mv = $&m12"
echo "margin_m13_mv = $&m13"
echo "margin_m14_mv = $&m14"
echo "margin_m15_mv = $&m15"
echo "margin_m16_mv = $&m16"
echo "margin_m17_mv = $&m17"
echo "margin_m18_mv = $&m18"
echo "margin_m19_mv = $&m19"
echo "margin_m20_mv = $&m20"
echo "margin_m21_mv = $&m21"
echo "margin_m22_mv = $&m22"
echo "margin_m23_mv = $&m23"
echo "margin_m24_mv = $&m24"
echo "margin_m25_mv = $&m25"
echo "margin_m26_mv = $&m26"
echo "margin_m27_mv = $&m27"
echo "margin_m28_mv = $&m28"
echo "margin_m29_mv = $&m29"
echo "margin_m30_mv = $&m30"
echo "margin_m31_mv = $&m31"
echo "margin_m32_mv = $&m32"
echo "tail_margin_mv = $&tail"

let vcm_op = v(inp)
set vcm_value = "$&vcm_op"

ac lin 1 1 1
let gain_db = db(v(out))
echo "gain_db = $&gain_db"

* input common mode: how far inp may move, out held, before the tail or the pair leaves saturation
save v(inp)
save @n.xcore.xota.xm0.nsg13_lv_nmos[vds] @n.xcore.xota.xm0.nsg13_lv_nmos[vdss]
save @n.xcore.xota.xm1.nsg13_lv_nmos[vds] @n.xcore.xota.xm1.nsg13_lv_nmos[vdss]
save @n.xcore.xota.xm2.nsg13_lv_nmos[vds] @n.xcore.xota.xm2.nsg13_lv_nmos[vdss]
dc vvcm 0.4 1.5 0.005
let tail_sweep = @n.xcore.xota.xm0.nsg13_lv_nmos[vds] - @n.xcore.xota.xm0.nsg13_lv_nmos[vdss]
let m1_sweep = @n.xcore.xota.xm1.nsg13_lv_nmos[vds] - @n.xcore.xota.xm1.nsg13_lv_nmos[vdss]
let m2_sweep = @n.xcore.xota.xm2.nsg13_lv_nmos[vds] - @n.xcore.xota.xm2.nsg13_lv_nmos[vdss]
let pair_sweep = (m1_sweep + m2_sweep - abs(m1_sweep - m2_sweep))/2
meas dc cm_low when tail_sweep=0 rise=1
meas dc cm_high when pair_sweep=0 fall=1
let cm_down = 1000*($vcm_value - cm_low)
let cm_up = 1000*(cm_high - $vcm_value)
echo "cm_low_v = $&cm_low"
echo "cm_high_v = $&cm_high"
echo "cm_down_mv = $&cm_down"
echo "cm_up_mv = $&cm_up"
.endc

.end
