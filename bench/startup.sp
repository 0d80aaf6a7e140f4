karsett power-up
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75
.param vdc=0.45

* supply and reference ramp up together in 100 ns
vsup vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 100n 20u)

vsig sig 0 {vdc}
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

* first hold 120 ns after the supply is up; the bias needs about 80 ns at ss_cold
vclk clksrc 0 pulse(0 {vdd} 220n 100p 100p 19.9n 40n)
rclk clksrc clk 100

xdut vin vcm out clk iref vdd vss karsett
xload out vss cap_cmim w=18.2u l=18.2u

.control
save out xdut.p2 sig
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 400n
let out = v(out)
let p2 = v(xdut.p2)
let vin = v(sig)
set wr_vecnames
set wr_singlescale
wrdata startup.txt out p2 vin
.endc
.end
