Cascode branches at a higher current on the old widths
======================================================

The first cut of the lower-noise OTA raised the folding sources to 38 fingers (390 uA) for the
doubled input pair, so each cascode branch went from 115 to 135 uA, but kept the cascodes at 66 um and
the mirror at 42 um. The headroom bench (schematic) then left M3 and M4 14.6 and 13.7 mV above
Vdsat at ss_cold and M9 and M10 10.7 and 9.8 mV, against 21 and 19 mV before. Under booster offset
the mismatch record had kept only 3.5 mV on M4 with the old margins.

Cause: at 17 % more current in the same width M5 and M7 need a larger Vgs, so fold1 rises towards
vdd and src1 falls towards vss, and the current sources lose that much Vds.

Fix: M5 to M8 are 78 um and M9 and M10 keep the same current density (1.17 times the width, later
drawn at 0.25 um with the same w/l). M3 and M4 are back at 21 mV and M9 and M10 at 22 mV at ss_cold
(headroom bench, schematic), and the hold margin gained 0.4 deg.

Over 30 mismatch samples at the slow corners (``make headroom-mismatch``, schematic) M4 then still fell
0.54 mV below Vdsat in two samples at ss_cold with out at 0.75 V, since the top booster's input pair
now runs at twice its current and carries more offset. xmpdb went from 5.25 to 5.0 um, which moves
about 5 mV from M6 onto M3 and M4: M4 keeps 4.7 mV or more, M6 falls to -67 mV at ss_hot with out at
0.75 V, where it is boosted, and the gain stays at 64.2 dB or more (30 samples, schematic, on a copy
before the change was made).
