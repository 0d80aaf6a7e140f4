Slow settling component after the slew
======================================

After a 0.4 V step the settling error at ss_cold decays with a time constant of about 4 ns, where the
loop alone would give about 0.7 ns: 68 uV at 6 ns into hold, 26 uV at 10 ns and 4 uV at 18 ns
(step bench, schematic). It passes the settling row by two orders of magnitude, but it sets the error
at the read and is the first thing to grow with more wiring capacitance.

Cause: the tail line vbn. During the slew the input pair steers the whole tail current, the tail node
swings, and M0's gate-drain capacitance (85.5 um wide) kicks vbn. vbn also biases the boosters' sinks
and the top booster's tail, and it recovers through its 0.6 pF decoupler and the pass device xmfil.

The step bench was run at ss_cold on copies of the schematic with one change each, reading the error
of the first stretched hold (0.75 V to 0.35 V) at 6, 8, 12 and 18 ns:

======================================  ======  ======  ======  =======
Change                                  6 ns    8 ns    12 ns   18 ns
======================================  ======  ======  ======  =======
none                                    -68 uV  -41 uV  -16 uV  -3.9 uV
every decoupler 6 pF instead of 0.6 pF  -3 uV   -2 uV   -2 uV   -1.6 uV
vbn's decoupler alone 6 pF              -13 uV  -8 uV   -3 uV   -1.3 uV
vbnc's decoupler alone 6 pF             -71 uV  -42 uV  -15 uV  -2.4 uV
40 fF more on each booster output       -55 uV  -34 uV  -14 uV  -3.2 uV
======================================  ======  ======  ======  =======

A booster doublet would have moved with the booster outputs' load, and it did not. The copy with
vbp's decoupler alone at 6 pF found no operating point at ss_cold, so vbp's share was not measured.

On the extracted core the same hold reads 58 uV at 6 ns and 5.2 uV at 18 ns at ss_cold, and at most
5 uV at 18 ns at the other corners (step bench in ``signoff run signoff/karsett.toml``), so the drawn
bias lines recover about as fast as the schematic's.

Fix: none in this cut, since the error at 18 ns is about 5 uV against the 0.5 mV row. A larger
decoupler on vbn, or a lower source impedance for it, is the lever should it grow.
