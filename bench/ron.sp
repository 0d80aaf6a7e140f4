switch on-resistance against vin, bootstrapped switch and the earlier transmission gate
.include ../spice/bootstrap.spice
.include ../spice/clkgen.spice

.param vdd=1.2
.param level_mv=550

vsup vdd 0 {vdd}
vss vss 0 0

* one hold charges the boost capacitor, then the clock stays low and both switches track
vclk clk 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
xclkgen clk p1 p1b p1a p1ab p2 p2b vdd vss clkgen

* each switch between an ideal source at vin and a test current, +i then -i
vin_bootstrap vin_bootstrap 0 {level_mv/1000}
xin vin_bootstrap a_bootstrap p1 p1b p1ab vdd vss bootstrap
itest_bootstrap 0 a_bootstrap pwl(0 0 60n 0 60.1n 200u 70n 200u 70.1n -200u)

* the earlier input switch, kept here only for the comparison
vin_transmission vin_transmission 0 {level_mv/1000}
xtransmission_n a_transmission p1 vin_transmission vss sg13_lv_nmos w=20u l=0.3u ng=2
xtransmission_p a_transmission p1b vin_transmission vin_transmission sg13_lv_pmos w=30u l=0.13u ng=6
itest_transmission 0 a_transmission pwl(0 0 60n 0 60.1n 20u 70n 20u 70.1n -20u)

.nodeset v(p1)={vdd} v(p1b)=0 v(p1a)={vdd} v(p1ab)=0 v(p2)=0 v(p2b)={vdd}
.option rshunt=1e12

* a few mV across 25 ohm: the tolerance is tightened so the difference is not rounding
.option method=gear reltol=1e-6 vntol=1e-9

.control
foreach mv 0 100 200 300 350 400 450 500 550 600 650 700 750 800 900 1000 1100 1200
alterparam level_mv=$mv
reset
tran 50p 80n
meas tran bootstrap_up find v(a_bootstrap) at=69n
meas tran bootstrap_down find v(a_bootstrap) at=79n
meas tran transmission_up find v(a_transmission) at=69n
meas tran transmission_down find v(a_transmission) at=79n
let ron_bootstrap = (bootstrap_up - bootstrap_down)/400u
let ron_transmission = (transmission_up - transmission_down)/40u
echo "ron_bootstrap_{$mv}mv_ohm = $&ron_bootstrap"
echo "ron_transmission_{$mv}mv_ohm = $&ron_transmission"
end
.endc
.end
