karsett input range staircase
.include ../spice/karsett.spice

.param vdd=1.2
.param vcm=0.75

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u

* 0.1 to 1.0 V in 50 mV steps, each level set after the previous hold's 200 ns read
vsig sig 0 pwl(0 0.55 65n 0.55 66n 0.1 305n 0.1 306n 0.15 545n 0.15 546n 0.2 785n 0.2
+ 786n 0.25 1025n 0.25 1026n 0.3 1265n 0.3 1266n 0.35 1505n 0.35 1506n 0.4 1745n 0.4
+ 1746n 0.45 1985n 0.45 1986n 0.5 2225n 0.5 2226n 0.55 2465n 0.55 2466n 0.6 2705n 0.6
+ 2706n 0.65 2945n 0.65 2946n 0.7 3185n 0.7 3186n 0.75 3425n 0.75 3426n 0.8 3665n 0.8
+ 3666n 0.85 3905n 0.85 3906n 0.9 4145n 0.9 4146n 0.95 4385n 0.95 4386n 1)
rsig sig vin 100

vref ref 0 {vcm}
rref ref vcm 1k

* two normal cycles, then one hold stretched to 220 ns for each level
vclk clksrc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd}
+ 80.1n 0 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 560n {vdd}
+ 560.1n 0 580n 0 580.1n {vdd} 800n {vdd} 800.1n 0 820n 0 820.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1060n 0 1060.1n {vdd} 1280n {vdd} 1280.1n 0 1300n 0 1300.1n {vdd} 1520n {vdd}
+ 1520.1n 0 1540n 0 1540.1n {vdd} 1760n {vdd} 1760.1n 0 1780n 0 1780.1n {vdd} 2000n {vdd}
+ 2000.1n 0 2020n 0 2020.1n {vdd} 2240n {vdd} 2240.1n 0 2260n 0 2260.1n {vdd} 2480n {vdd}
+ 2480.1n 0 2500n 0 2500.1n {vdd} 2720n {vdd} 2720.1n 0 2740n 0 2740.1n {vdd} 2960n {vdd}
+ 2960.1n 0 2980n 0 2980.1n {vdd} 3200n {vdd} 3200.1n 0 3220n 0 3220.1n {vdd} 3440n {vdd}
+ 3440.1n 0 3460n 0 3460.1n {vdd} 3680n {vdd} 3680.1n 0 3700n 0 3700.1n {vdd} 3920n {vdd}
+ 3920.1n 0 3940n 0 3940.1n {vdd} 4160n {vdd} 4160.1n 0 4180n 0 4180.1n {vdd} 4400n {vdd}
+ 4400.1n 0 4420n 0 4420.1n {vdd} 4640n {vdd} 4640.1n 0)
rclk clksrc clk 100

xdut vin vcm out clk iref vdd vss karsett
xload out vss cap_cmim w=18.2u l=18.2u

.nodeset v(out)={vcm} v(xdut.x)={vcm}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1a)={vdd} v(xdut.p1ab)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}
.option rshunt=1e12

.option method=gear reltol=1e-4

.control
save out sig xdut.x xdut.p2
* the print step caps the time step; local error control paces the plateaus below it
tran 100p 4645n
let out = v(out)
let p2 = v(xdut.p2)
let x = v(xdut.x)
let vin = v(sig)
set wr_vecnames
set wr_singlescale
wrdata inputrange.txt out p2 x vin
.endc
.end
