Offset of a wider bypass switch
===============================

S_bp went from 10 to 40 um to keep the track loop's margin under the larger OTA gm. With its NMOS
and PMOS still equal, the first held value after power-up was 1.84 mV off at tt (startup row,
schematic, limit 2 mV) and the offset bench gave -1.76 mV at tt, against -0.1 mV with the 10 um
switch.

Cause: the two halves' channel charges cancel only for equal edges and equal overdrives. At 40 um the
p1a and p1ab drivers edge more slowly into the fourfold load, and the residue scales with the width,
about 0.5 mV per um of PMOS width at tt.

Fix: the PMOS is 35 um against the NMOS's 40 um. The residue still follows the supply, because the
NMOS's channel charge grows with vdd while the PMOS's does not, and at four times the width it spans
about 3.3 mV over the supply range. At 36 um the startup row met at the four corners but gave -2.12 mV
at ff, 1.08 V, 85 C (``make crossings``, extracted core). At 35 um it runs from -0.30 mV (ss_hot) to
1.21 mV (ff_hot) at the corners and from -1.56 mV (ff, 1.08 V, 85 C) to 1.77 mV (ff, 1.32 V, -40 C) at
the crossings (startup bench, extracted core). The offset is stored on X and cancels in the held value
only to the extent that the charge into X is the same in every cycle, so the residue is an offset of
every held value, which the offset and startup rows bound.
