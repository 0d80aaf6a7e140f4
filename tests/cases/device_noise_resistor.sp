drain noise of a resistor on the device bench's sense
.param rdevice=1k
vdrain dd 0 0.5
lbias dd d 1e12
rsense d dc 1 noisy=0
cblock dc 0 1
vgate g 0 0 ac 1
rdevice d 0 {rdevice}
.control
set wr_vecnames
set wr_singlescale
noise v(d) vgate dec 20 1meg 1g 1
setplot noise1
wrdata resistor_noise.txt onoise_spectrum
.endc
.end
