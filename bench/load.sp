karsett adc load timing
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75
.param vheld=0.55

* the adc's window in clk terms: connect 1.8 ns after clk rises, release as clk falls
.param connect=1.8n
.param release=0

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

vsig sig 0 {vheld}
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

* two normal cycles, a hold stretched to 220 ns, one normal cycle and a second stretched hold
vclk clksrc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0
+ 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0
+ 380n 0 380.1n {vdd} 600n {vdd} 600.1n 0)
rclk clksrc clk 100

xdut vin vcm out clk iref vdd vss karsett

* the adc's sampling capacitor, its switch and its 100 ohm in place of the permanent load.
* a transmission gate is near threshold at mid-range at ss_cold, so the adc's switch is an nmos
* whose gate is bootstrapped to vdd above out, like the adc's own input switch
xadc_n out gate side vss sg13_lv_nmos w=20u l=0.13u ng=4
bgate gate 0 v={v(connect)*(1 + v(out)/vdd)}
radc side adc 100
xadc adc vss cap_cmim w=18.2u l=18.2u

vconnect connect 0 pwl(0 0
+ {20n+connect} 0 {20.1n+connect} {vdd} {40n-release} {vdd} {40.1n-release} 0
+ {60n+connect} 0 {60.1n+connect} {vdd} {80n-release} {vdd} {80.1n-release} 0
+ {100n+connect} 0 {100.1n+connect} {vdd} {320n-release} {vdd} {320.1n-release} 0
+ {340n+connect} 0 {340.1n+connect} {vdd} {360n-release} {vdd} {360.1n-release} 0
+ {380n+connect} 0 {380.1n+connect} {vdd} {600n-release} {vdd} {600.1n-release} 0)

* the last conversion leaves the capacitor at 0 V before the first stretched hold and at the
* supply before the second; it is reset in track, from 1 ns after clk falls to 0.5 ns after it rises
vlast last 0 pwl(0 0 325n 0 326n {vdd})
xreset_n adc reset last vss sg13_lv_nmos w=20u l=0.13u ng=4
xreset_p adc reset_b last vdd sg13_lv_pmos w=40u l=0.13u ng=8
vreset reset 0 pwl(0 {vdd} 20.5n {vdd} 20.6n 0
+ 41n 0 41.1n {vdd} 60.5n {vdd} 60.6n 0
+ 81n 0 81.1n {vdd} 100.5n {vdd} 100.6n 0
+ 321n 0 321.1n {vdd} 340.5n {vdd} 340.6n 0
+ 361n 0 361.1n {vdd} 380.5n {vdd} 380.6n 0)
ereset_b reset_b 0 vdd reset 1

.nodeset v(out)={vcm} v(xdut.x)={vcm} v(adc)=0
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1a)={vdd} v(xdut.p1ab)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.option rshunt=1e12

.option method=gear reltol=1e-4

.control
save out sig adc last xdut.p2
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 605n
let out = v(out)
let p2 = v(xdut.p2)
let vin = v(sig)
let adc = v(adc)
let last = v(last)
set wr_vecnames
set wr_singlescale
wrdata load.txt out p2 vin adc last
.endc
.end
