karsett switch junctions in hold
.include ../spice/sampler.spice

.param vdd=1.2
.param vx=1.15
.param vheld=0.75
.param vlow=0.35

vsup vdd 0 {vdd}
vss vss 0 0

* hold phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* x at the peak of its kick, a high sample held while the input sits low
vx x 0 {vx}
vout out 0 {vheld}
vlow vin 0 {vlow}
xsampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss sampler

.control
op
* current out of x through S_bp (its drain junction and channel), and from plate A through the open S_in
let x_loss_na = -i(vx)*1e9
let input_leak_na = i(vlow)*1e9
echo "x_loss_na = $&x_loss_na"
echo "input_leak_na = $&input_leak_na"
.endc
.end
