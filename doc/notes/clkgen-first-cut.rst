Clock generator first cut
=========================

These were met while sizing spice/clkgen.spice in its own bench (schematic, loads of 80, 60 and
15 fF).

No p1a advance
--------------
The first cut had almost no advance of p1a over p1, because p1's path was no longer than p1a's. A
late clock (the clock ANDed with a copy delayed by two inverters) now delays only p1's falling edge,
so the advance is set without lengthening the p2-to-p1 gap.

Skew after resizing
-------------------
Resizing the drivers for 100 to 200 ps edges moved the true-to-complement skew of p1 and p2 to 13 to
16 ps. The output PMOS widths and the split inverters were trimmed again to 8.3 ps or less.

Advance at fast and cold
------------------------
At ff, 1.32 V and -40 C, outside the corner list, the advance was 149.5 ps against 150 ps. The delay
line's length went from 0.3 to 0.4 um, which gives 184 ps there.

Operating point with a tight relative tolerance
-----------------------------------------------
The clock generator alone went to NaN at its ss_cold operating point under ``reltol=1e-4``. The
whole-circuit benches keep that tolerance, because the settling figure needs it, and converge from the
track-phase levels (see operating-point-ss-cold.rst).
