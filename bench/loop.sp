karsett loop gain in hold and track
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75
.param vheld=0.55

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

vsig sig 0 {vheld}
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

* static clock level: high holds, low tracks
vclk clksrc 0 {vdd}
rclk clksrc clk 100

* the top level, opened at the ota output for the probe
xcore vcm x drive iref vdd vss core
xsampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss sampler
xclkgen clk p1 p1b p1a p1ab p2 p2b vdd vss clkgen
xwire_out out vss cparasitic c=15f
* the adc's 0.5 pF sampling capacitor, on out through its switch: closed in hold, and released
* (1 tohm, open over the sweep) for the track phase as the adc has it, by clk's fall
rconnect out load 1m
xload load vss cap_cmim w=18.2u l=18.2u

* probe: voltage in series, current into the load side
vprobe drive out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* x has no dc path in hold. this one holds out at vheld and is open at
* every frequency where the margins are read.
lpath out path 1e12
vpath path x dc {vheld-vcm}

* bench-only dc path of the boost capacitor, which keeps the charge of the last hold and has no dc
* level of its own: 1 TH holds it at vdd, 7 to 9 % above the boost that charge sharing leaves, and is
* open over the sweep, so S_in is on in the track phase. the nets are named as ngspice flattens them
lcharged xsampler.xin.top charged 1e12
vcharged charged xsampler.xin.bottom dc {vdd}

* levels that the operating-point check compares against
vlevel level 0 {vheld}

* the operating point at ss_cold fails without a shunt on the floating nodes
* (1 tohm leaks under a picoampere) and a start from the hold phase levels
.option rshunt=1e12
.nodeset v(clk)={vdd} v(p2)={vdd} v(p2b)=0 v(p1)=0 v(p1b)={vdd} v(p1a)=0 v(p1ab)={vdd}

.control
set wr_vecnames
set wr_singlescale

op
let vcm_ota = v(vcm)
let vheld = v(level)
let x_hold = v(x)
let out_hold = v(out)
wrdata loop_op.txt vcm_ota vheld x_hold out_hold

alter vprobe acmag=1
ac dec 40 1k 10g
let va = v(drive)
let vb = v(out)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let ib = i(vprobe)
let va = ac1.va
let vb = ac1.vb
wrdata loop_hold.txt va vb ib

alter vclk dc=0
alter vpath dc=0
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 40 1k 10g
let va = v(drive)
let vb = v(out)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let ib = i(vprobe)
let va = ac3.va
let vb = ac3.vb
wrdata loop_track.txt va vb ib

* the track phase as the product has it: the adc's capacitor released
alter rconnect 1e12
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 40 1k 10g
let va = v(drive)
let vb = v(out)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let ib = i(vprobe)
let va = ac5.va
let vb = ac5.vb
wrdata loop_released.txt va vb ib
.endc
.end
