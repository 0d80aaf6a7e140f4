karsett supply current
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75

vsup vdd 0 {vdd}
vss vss 0 0
* iref is drawn from vdd, so the supply current includes it
iref vdd iref 20u

vsig sig 0 sin(0.55 0.2 1.75meg 0 0 0)
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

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
save i(vsup)
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 480n
* ten whole cycles after two for start-up
meas tran isup avg i(vsup) from=80n to=480n
let idd_ma = -isup*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
