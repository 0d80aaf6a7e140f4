Current sources leave saturation under booster offset
=====================================================

Over 30 fixed-seed mismatch samples at the slow corners, the folding source M4 fell 17.1 mV below its
Vdsat (ss_cold, out at 0.75 V), M3 5.8 mV and the mirror device M10 2.9 mV (headroom bench,
schematic). The nominal design left only 6 to 11 mV on each of them.

Cause: each booster holds the output-side node at the diode-side node plus its own offset, so M4
carries the top booster's offset on top of its own spread (sigma 10.4 mV in all) and M10 the bottom
booster's. The top booster's 4 um input pair and its mirror were the main terms.

Fix: the top booster's input pair was widened from 4 to 8 um at 0.13 um, and the bias generator's
triode devices were narrowed (xmpdb 6 to 5.25 um, xmndb 2.5 to 2.2 um), which moves about 10 mV onto
M3, M4, M9 and M10. The three recorded attempts are in doc/records/headroom_attempts.txt. Making both
booster pairs longer as well cut their loop margin to 40.6 deg, and a longer top mirror lowered tmir
until the booster's own cascodes left saturation, so neither was kept.

The shift comes from M6 and M8, which are boosted. At ss_hot with out at 0.75 V the top stack has
0.33 V for M4 and M6, whose Vdsat are 0.182 and 0.162 V there, so one of them is short whatever the
bias. Putting the shortfall on M4 cost more gain (58.3 dB) than leaving it on M6, where the booster
holds the gain at 60.0 dB or more over every sample (doc/records/headroom_mismatch.txt). The current
sources now keep at least 3.5 mV (M4) over the same samples.
