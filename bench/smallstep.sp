karsett small step in hold
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75
.param vheld=0.55

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

vsig sig 0 {vheld}
rsig sig vin 100

* a 1 mV step on the common mode, well into a long hold, moves out by about 1/beta mV
vref ref 0 pwl(0 {vcm} 100n {vcm} 100.1n {vcm+1m})
rref ref vcm 1k

* one track phase, then hold from 40 ns on
vclk clksrc 0 pwl(0 0 40n 0 40.1n {vdd})
rclk clksrc clk 100

xdut vin vcm out clk iref vdd vss karsett
xload out vss cap_cmim w=18.2u l=18.2u

* the operating point at ss_cold needs the track-phase levels as a start, and under mismatch
* also the clock lines and a 1 tohm shunt on the floating nodes (doc/notes/operating-point-ss-cold.rst)
.nodeset v(out)={vcm} v(xdut.x)={vcm}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1a)={vdd} v(xdut.p1ab)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.option rshunt=1e12

.control
save out
tran 5p 160n
meas tran start find v(out) at=99n
meas tran final find v(out) at=158n
meas tran peak max v(out) from=100n to=158n
let overshoot_pct = 100*(peak - final)/(final - start)
let step_mv = 1e3*(final - start)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
