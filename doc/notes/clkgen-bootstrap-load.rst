Clock generator under the bootstrap's load
==========================================

The bootstrapped switch loads p1 and p1b with about 10 fF each, against the 80 fF of the transmission
gate, and adds its 6 um bottom-plate switch to p1ab. With the earlier sizes (clock generator with the
sampler's gates and ideal sources on X and out, schematic) p1 fell about 35 ps sooner, so the p1a
advance was 155 ps at ff_cold (ff, 1.32 V, -40 C), the gap from the switch's gate falling to p2 rising
154 ps and the p2-to-p1 gap 198 ps. At ss_cold p1ab fell 46 ps after p1a rose, and p1a rose 0.87 ns
after p2 fell.

Fix: the p1 and p1b drivers are a third of their earlier size, the delay line of the late clock is
0.55 um long, the hold nor's PMOS pair is weaker than the track nor's, both weaker than before, the
advance nand's NMOS pair is wider so p1a still rises within 0.8 ns of p2 falling at ss_cold, and
p1ab's driver is wider. On the step bench (extracted core) the gaps are now 217 ps or more at ff_cold
and 0.78 ns or less at ss_cold, with skews within 25 ps.

p2 fall skew follows the held value
-----------------------------------
The skew between p2 falling and p2b rising moved from -31 ps with out at 0.35 V to +3 ps at 0.75 V at
ff_lowv_hot (ff, 1.08 V, 85 C). S_fb's 20 um NMOS loads p2 most when its channel is on, at low held
values, and its PMOS loads p2b at high ones. p2's NMOS driver went from 2.0 to 2.8 um, which centres
the skew at -17 to +23 ps over the held values.
