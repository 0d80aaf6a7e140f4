Offset of a wider bypass switch
===============================

S_bp went from 10 to 40 um to keep the track loop's margin under the larger OTA gm. With its NMOS
and PMOS still equal, the first held value after power-up was 1.84 mV off at tt (startup row,
schematic, limit 2 mV) and the offset bench gave -1.76 mV at tt, against -0.1 mV with the 10 um
switch.

Cause: the two halves' channel charges cancel only for equal edges and equal overdrives. At 40 um the
p1a and p1ab drivers edge more slowly into the fourfold load, and the residue scales with the width,
about 0.5 mV per um of PMOS width at tt.

Fix: the PMOS is 36 um against the NMOS's 40 um. The startup row then runs from -0.78 mV (ss_hot) to
0.50 mV (ff_hot) and the offset row's 3 sigma over 30 samples is -0.59 to 0.51 mV at tt (schematic).
The offset is stored on X and cancels in the held value, so only the first held value after power-up
sees it.
