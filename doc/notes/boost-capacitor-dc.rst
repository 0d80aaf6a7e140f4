Boost capacitor at the operating point
======================================

With the bootstrapped switch the loop bench gave 59.5 deg of track-phase margin at ss_cold with a held
value of 0.75 V, and a track UGF of 280 MHz against 128 MHz at 0.35 V (extracted core).

Cause: an operating point has no charge on the boost capacitor, so the switch's gate settled near vdd
less a PMOS threshold, and S_in was off at 0.75 V. Cs then hung from X without its path to the input,
and the OTA drove a lighter track load than in operation.

Fix: the loop and noise benches hold the boost capacitor at vdd through a bench-only 1 TH inductor, as
they already give X its dc path in hold. The nets are reached by the names that ngspice gives them when
it flattens the sampler (xsampler.xin.top). vdd is the charge that a hold leaves on the capacitor, and
7 to 9 % above the boost in track, which only lowers S_in's resistance in these benches. The track
margin is then 66.0 deg at ss_cold, with a UGF of 127.5 MHz at every held value.
