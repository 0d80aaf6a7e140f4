karsett output noise estimate from .noise in hold and track plus kT/C
.include ../spice/karsett.spice

* an estimate: ngspice has no periodic noise analysis, so the clocked circuit is taken in its two
* static phases. post.py noise integrates both spectra from 4.5 MHz to 10 GHz and adds in power
*   hold   every device in hold, at out
*   track  every device in track but the channels of S_in and S_bp, at the charge that p1a freezes
*          on x, referred to out
*   kT/C   k T G/Cs, with G = (Cs + Cx)/Cs the hold phase's noise gain. it stands for the sampled
*          noise of S_in and S_bp, which is why their channels are left out of the track part.
* the track phase stores the ota's offset and slow noise on x and the hold phase subtracts them
* about 20 ns later. for 1/f noise that difference removes what a brick wall at
* 1/(2 pi e^0.577 20 ns) = 4.5 MHz would; the white noise lost below it is a few percent.

.param vdd=1.2
.param vcm=0.75
.param vheld=0.55

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

* the source resistances are bench-only, and noiseless: their noise belongs to the source
vsig sig 0 {vheld}
rsig sig vin 100 noisy=0

vref ref 0 {vcm} ac 1
rref ref vcm 1k noisy=0

* static clock level: high holds, low tracks
vclk clksrc 0 {vdd}
rclk clksrc clk 100 noisy=0

* the three blocks of the top level, as in the loop bench
xcore vcm x out iref vdd vss core
xsampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss sampler
xclkgen clk p1 p1b p1a p1ab p2 p2b vdd vss clkgen
xwire_out out vss cparasitic c=15f
xload out vss cap_cmim w=18.2u l=18.2u

* bench-only dc path of the loop bench: x has none in hold, and this one is open over the sweep
lpath out path 1e12
vpath path x dc {vheld-vcm}

* bench-only probes: a test current into x for Cs, and the charge on x over Cs, G v(x) - v(a).
* S_in lets plate a follow x at high frequency, so that charge is less noisy than x itself.
iinject 0 x dc 0 ac 0
eplate plate 0 xsampler.a 0 -1
echarge charge plate x 0 1

* bench-only dc path of the boost capacitor, which keeps the charge of the last hold and has no dc
* level of its own: 1 TH holds it at vdd, 7 to 9 % above the boost that charge sharing leaves, and is
* open over the sweep, so S_in is on in the track phase. the nets are named as ngspice flattens them
lcharged xsampler.xin.top charged 1e12
vcharged charged xsampler.xin.bottom dc {vdd}

* level that the operating-point check compares against
vlevel level 0 {vheld}

* the operating point at ss_cold fails without a shunt on the floating nodes
* (1 tohm leaks under a picoampere) and a start from the hold phase levels
.option rshunt=1e12
.nodeset v(clk)={vdd} v(p2)={vdd} v(p2b)=0 v(p1)=0 v(p1b)={vdd} v(p1a)=0 v(p1ab)={vdd}

.control
set wr_vecnames
set wr_singlescale
set filetype=ascii

* hold levels
op
let vcm_ota = v(vcm)
let vheld = v(level)
let x_hold = v(x)
let out_hold = v(out)
wrdata noise_op.txt vcm_ota vheld x_hold out_hold

* noise gain and Cs at 100 kHz, where the loop gain is high
ac lin 1 100k 100k
let gain = v(out)/v(vcm)
alter vref acmag=0
alter iinject acmag=1
ac lin 1 100k 100k
let transimpedance = v(out)
let gain = ac1.gain
wrdata noise_gain.txt gain transimpedance

* hold spectra at out
alter iinject acmag=0
alter vref acmag=1
noise v(out) vref dec 20 1k 10g 1
setplot previous
write noise_hold.raw all

* track spectra at the frozen charge
alter echarge gain = abs(ac1.gain)
alter vclk dc=0
alter vpath dc=0
op
let x_track = v(x)
let out_track = v(out)
let plate_track = v(xsampler.a)
let charge_track = v(charge)
wrdata noise_track_op.txt x_track out_track plate_track charge_track
noise v(charge) vref dec 20 1k 10g 1
setplot previous
write noise_track.raw all
.endc
.end
