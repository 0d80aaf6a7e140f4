karsett step settling
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75
.param vworst=0.6

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

* signal through the filter's output resistance
vsig sig 0 pwl(0 0.55 65n 0.55 66n 0.35 200n 0.35 201n 0.75 440n 0.75 441n 0.35
+ 680n 0.35 681n 0.55 920n 0.55 921n {vworst})
rsig sig vin 100

* common mode from the adc reference
vref ref 0 {vcm}
rref ref vcm 1k

* two normal cycles, then five holds stretched to 220 ns
vclk clksrc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 560n {vdd} 560.1n 0
+ 580n 0 580.1n {vdd} 800n {vdd} 800.1n 0 820n 0 820.1n {vdd} 1040n {vdd} 1040.1n 0
+ 1060n 0 1060.1n {vdd} 1280n {vdd} 1280.1n 0)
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
save vdd out sig xdut.x xdut.p2 xdut.p1 xdut.p1b xdut.p1a xdut.p1ab xdut.p2b xdut.xsampler.xin.gate
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 1285n
let out = v(out)
let p2 = v(xdut.p2)
let x = v(xdut.x)
let vin = v(sig)
set wr_vecnames
set wr_singlescale
wrdata step.txt out p2 x vin
let half = v(vdd)[0]/2

* clock phases around the first stretched hold, for the record
meas tran p1a_fall when v(xdut.p1a)=$&half fall=1 td=90n
meas tran p1ab_rise when v(xdut.p1ab)=$&half rise=1 td=90n
meas tran p1_fall when v(xdut.p1)=$&half fall=1 td=90n
meas tran p1b_rise when v(xdut.p1b)=$&half rise=1 td=90n
meas tran p2_rise when v(xdut.p2)=$&half rise=1 td=90n
meas tran gate_fall when v(xdut.xsampler.xin.gate)=$&half fall=1 td=90n
meas tran p2b_fall when v(xdut.p2b)=$&half fall=1 td=90n
meas tran p2_fall when v(xdut.p2)=$&half fall=1 td=300n
meas tran p2b_rise when v(xdut.p2b)=$&half rise=1 td=300n
meas tran p1_rise when v(xdut.p1)=$&half rise=1 td=300n
meas tran p1b_fall when v(xdut.p1b)=$&half fall=1 td=300n
meas tran p1a_rise when v(xdut.p1a)=$&half rise=1 td=300n
meas tran p1ab_fall when v(xdut.p1ab)=$&half fall=1 td=300n
let gap_p1_p2_ns = (p2_rise - p1_fall)*1e9
* the input switch is open once its boosted gate is down, so this is the real non-overlap
let gap_gate_p2_ns = (p2_rise - gate_fall)*1e9
let gap_p2_p1_ns = (p1_rise - p2_fall)*1e9
let gap_p2_p1a_ns = (p1a_rise - p2_fall)*1e9
let p1a_advance_ns = (p1_fall - p1a_fall)*1e9
let skew_p1_fall_ps = (p1b_rise - p1_fall)*1e12
let skew_p1_rise_ps = (p1b_fall - p1_rise)*1e12
let skew_p1a_fall_ps = (p1ab_rise - p1a_fall)*1e12
let skew_p1a_rise_ps = (p1ab_fall - p1a_rise)*1e12
let skew_p2_rise_ps = (p2b_fall - p2_rise)*1e12
let skew_p2_fall_ps = (p2b_rise - p2_fall)*1e12
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_gate_p2_ns = $&gap_gate_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_p2_p1a_ns = $&gap_p2_p1a_ns"
echo "p1a_advance_ns = $&p1a_advance_ns"
echo "skew_p1_fall_ps = $&skew_p1_fall_ps"
echo "skew_p1_rise_ps = $&skew_p1_rise_ps"
echo "skew_p1a_fall_ps = $&skew_p1a_fall_ps"
echo "skew_p1a_rise_ps = $&skew_p1a_rise_ps"
echo "skew_p2_rise_ps = $&skew_p2_rise_ps"
echo "skew_p2_fall_ps = $&skew_p2_fall_ps"
.endc
.end
