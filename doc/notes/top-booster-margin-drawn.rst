Top booster margin on the drawn core
====================================

On the first extraction of the drawn core the top booster's loop had 43.3 deg of phase margin at
ff_hot with a held value of 0.35 V, under the project's 45 deg row (boost bench, extracted core). It
had 46.3 deg on the schematic after its input pair was widened to 8 um.

Cause: the wider pair raised the booster's gm and so its crossover, while the drawn layout put about
17 fF on pcas and 10 to 13 fF on the booster's own folding and mirror nodes, where the schematic had
3 fF on pcas and nothing on the others.

Fix: a 4.5 um cap_cmim (about 31 fF) from pcas to vdd, drawn above the main stack, lowers the
booster's crossover. The loop now has 55.5 deg at worst, and the bottom booster's 51.4 deg is
unchanged. Narrowing the booster's tail device from 9 to 7 um instead gave 52.8 deg, but it let pcas
sink so far at ss_hot that the OTA's gain fell to 55.2 dB at out = 0.75 V, so it was not kept. Extra
capacitance on both booster outputs had left the settling tail unchanged in an earlier run
(doc/notes/settling-tail-vbn.rst).
