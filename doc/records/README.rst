Records
=======

The files here are written by make targets from schematic runs. They are not part of the check.

headroom.txt
  ``make headroom``: Vds less Vdsat of every OTA device and of the tail, at ss_cold and ss_hot with
  out held at 0.35 and 0.75 V. Negative values are devices in triode. M6 at ss_hot with out at 0.75 V
  is the one main-path device that is (-24 mV), as listed in signoff/pending.

smallstep.txt
  ``make smallstep``: a 1 mV step on vcm, 60 ns into a long hold at tt, against the hold-phase margin
  of the loop bench at the same held value. The gain-boosted OTA overshoots by 0.15 to 0.53 % with
  69.8 to 70.9 deg of margin. A two-pole loop with 70 deg would overshoot by about 1.5 %, so the step
  is better damped than that model, and it shows no ringing. With the first, plain OTA the same bench
  gave 3.8 % at 66.0 deg (tt, 0.35 V), against about 4.6 % for a two-pole loop.
