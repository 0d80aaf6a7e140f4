karsett near-nyquist tone and bootstrap stress
.include ../spice/karsett.spice

* the transient is noiseless, so sndr_db is distortion only

.param vdd=1.2
.param vcm=0.75

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

* 31 cycles in 64 samples at 25 MS/s
vsig sig 0 sin(0.55 0.2 12.109375meg 0 0 0)
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

* clock starts low, so the first phase is a track
vclk clksrc 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
rclk clksrc clk 100

xdut vin vcm out clk iref vdd vss karsett
xload out vss cap_cmim w=18.2u l=18.2u

* the operating point at ss_cold needs the track-phase levels as a start, and under mismatch
* also the clock lines and a 1 tohm shunt on the floating nodes (doc/notes/operating-point-ss-cold.rst)
.nodeset v(out)={vcm} v(xdut.x)={vcm}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1a)={vdd} v(xdut.p1ab)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.option rshunt=1e12

.option method=gear reltol=1e-4

.control
save out xdut.p2 vin vdd vss xdut.p1 xdut.p1b xdut.p1ab xdut.xsampler.a
+ xdut.xsampler.xin.gate xdut.xsampler.xin.top xdut.xsampler.xin.bottom xdut.xsampler.xin.pgate
+ xdut.xsampler.xin.off_mid xdut.xsampler.xin.sense xdut.xsampler.xin.request
* three warm-up cycles ahead of the 64 samples
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 2690n
let out = v(out)
let p2 = v(xdut.p2)

* the bootstrap's nets under their names in spice/bootstrap.spice
let vin = v(vin)
let a = v(xdut.xsampler.a)
let p1 = v(xdut.p1)
let p1b = v(xdut.p1b)
let p1ab = v(xdut.p1ab)
let gate = v(xdut.xsampler.xin.gate)
let top = v(xdut.xsampler.xin.top)
let bottom = v(xdut.xsampler.xin.bottom)
let pgate = v(xdut.xsampler.xin.pgate)
let off_mid = v(xdut.xsampler.xin.off_mid)
let sense = v(xdut.xsampler.xin.sense)
let request = v(xdut.xsampler.xin.request)

set wr_vecnames
set wr_singlescale
wrdata nyquist.txt out p2 vin a p1 p1b p1ab vdd vss gate top bottom pgate off_mid sense request
.endc
.end
