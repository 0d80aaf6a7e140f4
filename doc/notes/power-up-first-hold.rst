First hold after power-up
=========================

The first power-up bench started the clock 40 ns after a 100 ns supply ramp. At ss_cold its first held
value was 253 mV off, and every later one was right (startup bench, schematic).

Cause: at ss_cold the bias generator and the boosters need about 80 ns after the ramp before out
reaches vcm in track, so the first track phase ended with the OTA still coming up.

Fix: none in the circuit. The bench now holds first 120 ns after the supply is up, and the datasheet
will state that delay as the power-up time. The first held value is then within 0.18 mV at every
corner.
