karsett overrange recovery
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

* normal samples, then 0 V and the supply, each followed by normal samples; every level is set
* halfway through the previous hold
vsig sig 0 pwl(0 0.55 70n 0.55 70.1n 0.35 110n 0.35 110.1n 0.55
+ 150n 0.55 150.1n 0.75 190n 0.75 190.1n 0.55 230n 0.55 230.1n 0 270n 0
+ 270.1n 0.55 310n 0.55 310.1n 0.35 350n 0.35 350.1n 0.55 390n 0.55 390.1n {vdd}
+ 430n {vdd} 430.1n 0.55 470n 0.55 470.1n 0.75 510n 0.75 510.1n 0.55 550n 0.55
+ 550.1n 0 590n 0 590.1n 0.75 630n 0.75 630.1n 0.55 670n 0.55 670.1n {vdd}
+ 710n {vdd} 710.1n 0.35 750n 0.35 750.1n 0.55)
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

vclk clksrc 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
rclk clksrc clk 100

xdut vin vcm out clk iref vdd vss karsett
xload out vss cap_cmim w=18.2u l=18.2u

.nodeset v(out)={vcm} v(xdut.x)={vcm}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1a)={vdd} v(xdut.p1ab)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.option rshunt=1e12

.option method=gear reltol=1e-4

.control
save out sig vin vdd vss xdut.x xdut.p2 xdut.p1 xdut.p1b xdut.p1ab xdut.xsampler.a
+ xdut.xsampler.xin.gate xdut.xsampler.xin.top xdut.xsampler.xin.bottom xdut.xsampler.xin.pgate
+ xdut.xsampler.xin.off_mid xdut.xsampler.xin.sense xdut.xsampler.xin.request
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 845n
let out = v(out)
let p2 = v(xdut.p2)
let x = v(xdut.x)
let level = v(sig)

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
wrdata overrange.txt out p2 x level vin a p1 p1b p1ab vdd vss gate top bottom pgate off_mid sense request
.endc
.end
