Model sampling instant
======================

On the near-Nyquist tone of ``make model-sine`` the model's held values differed from the
transistors' by 1.11 to 1.64 mV over the corners, while both agreed within 0.2 mV once a common
sampling delay was fitted to each.

Cause: the model sampled when p1a crossed vdd/2, 0.42 ns after the clock at tt. S_bp stops taking
charge earlier, since X sits at vcm and the NMOS of S_bp turns off while its gate is still well above
vdd/2. A 12.1 MHz tone of 200 mV peak moves by up to 15 mV/ns, so the 68 ps between the two
instants at tt gave about 1 mV.

Fix: bench/model.py now takes the sampling instant from the transistors. Ramps of 10 mV/ns cross
0.45 V, once rising and once falling, and their held values are compared with that of 0.45 V held
as DC, after the input network's lag at 0.45 V is taken out. The mean of the two directions is the
model's sample_ns (0.351 ns at tt), and its difference between them is printed as sample_skew_ps.
With the transmission-gate input switch of that time, the largest difference on the tone fell to
0.08 mV at tt and 0.42 mV at ss_cold (model bench, extracted core).
