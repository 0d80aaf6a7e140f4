Model output limits
===================

The model's out was clamped at the rails. Its first replacement, the OTA's output with its load and
its inputs driven 0.3 V apart each way at DC, gave the rails again (0.000 and 1.066 V at ss_hot,
extracted core), while the transistors hold 0.054 and 1.006 V at ss_hot for an input at either rail.

Cause: with the input at a rail the hold loop is still closed. As out nears a rail the output
cascode and its current source leave saturation and the OTA's gain falls, so out stops where the
remaining gain can no longer pull X back to vcm. X is left 51 mV above vcm for the lower limit and
70 mV below it for the upper one at ss_hot. Driven open-loop and hard, the OTA goes on to the rail.

Fix: bench/model.py takes the limits from the transistors' own held values with the input at each
rail, as two more cycles of its ramp run, and writes them as out_low_v and out_high_v.
