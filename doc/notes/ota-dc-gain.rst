OTA gain below budget
=====================

The first OTA had 34 to 44.5 dB of DC gain over out = 0.35 to 0.75 V across the corners, against the
60 dB budget (scratch operating-point bench, schematic). In hold, X then sat 1.2 to 2.5 mV away from
vcm at tt, and the loop bench, which prints no margin unless X is within 1 mV of vcm, gave no figure at
held values of 0.55, 0.6 and 0.75 V at any corner.

Cause: at the drain-source voltages that the 1.08 V stacks allow, a single sg13_lv device reaches a
gm ro of only 13 to 22, so the plain folded cascode stays near gm1 gm ro^2/2, about 46 dB at best.
Sweeping lengths, widths and the current split moved the gain by less than 2 dB.

Fix: the output-side cascodes M6 and M8 are gain-boosted, each by a small folded-cascode amplifier
that compares its source with the matching node of the diode side (fold2 against fold1, src2 against
src1). The boosters run from the existing bias lines, so no port changed. The gain is now 66 to 76 dB
at every corner, X stays within 0.31 mV of vcm, and the input pair was narrowed to 18 um to bring the
loop UGF back to about 245 MHz at tt. Each booster loop crosses above the main loop's UGF, and
the step bench shows no slow settling tail (worst 0.012 mV between 18 ns and 200 ns, ff_hot). The
booster loops' own margins are read by the boost bench (lowest 50.9 deg, bottom booster, ss_cold,
held value 0.75 V).

The first booster sizing left the main loop with 54 deg at tt, because the top booster crossed near
the main UGF with about 50 deg of its own margin. A faster top booster (M6 at 0.13 um, a 0.13 um input
pair) and the narrower main pair fixed it.
