ADC switch of the load bench
============================

The first load bench connected the ADC's 0.5 pF capacitor to out through a kit transmission gate
(20/0.13 um NMOS, 40/0.13 um PMOS) driven from 0 and vdd, and a 100 ohm resistor. At ss_cold with
out held at 0.55 V the capacitor was still 0.10 mV away from out 18 ns into hold (load bench,
ss_cold, extracted core), so the gate stood for about 4 kohm.

Cause: at ss_cold both devices of a gate at mid-range sit near threshold, the same limit that sized
S_in. The gate, not the 100 ohm, then set the ADC's time constant and let the charge into out so
slowly that it hid the load from the OTA.

Fix: the bench's switch is an NMOS whose gate is lifted to vdd above out while it is on, as the ADC's
own bootstrapped input switch would be. The capacitor then follows out to within 0.2 uV at 18 ns and
the OTA takes the whole charge within the first nanoseconds of hold.
