* karsett track-and-hold
.include core.spice
.include bootstrap.spice
.include sampler.spice
.include clkgen.spice

.subckt karsett vin vcm out clk iref vdd vss
xcore vcm x out iref vdd vss core
xsampler vin x out p1 p1b p1a p1ab p2 p2b vdd vss sampler
xclkgen clk p1 p1b p1a p1ab p2 p2b vdd vss clkgen

* route from the ota to the adc input
xwire_out out vss cparasitic c=15f
.ends karsett
