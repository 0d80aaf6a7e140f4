Output noise
============

The noise at out is the sum in power of three parts, each taken by the noise bench (bench/noise.sp) as
an estimate from .noise, since ngspice has no periodic noise analysis:

- hold: the OTA and the closed switches in the hold loop, at out, above 4.47 MHz, since the track phase
  stores the slow noise on X and the hold phase subtracts it;
- track: the OTA's noise that p1a freezes on X, referred to out;
- kT/C: k T G / Cs with G = (Cs + Cx) / Cs the noise gain, which stands for the sampled noise of S_in
  and S_bp.

This page gives the analysis of the first two, what each lever buys, the three recorded attempts and
the floor of the topology at the supply row's 1.1 mA. Figures named as schematic come from
``make noise-attempts`` (doc/records/noise_attempts.txt and noise_levers.txt) and
``make device-noise`` (doc/records/device_noise.txt); the datasheet gives the extracted core's.

Hold and track
--------------

In hold the OTA is closed around Cs with feedback factor beta = 1/G and loads out with CL_eff, so its
closed-loop bandwidth is the loop UGF f_u = beta gm1 / (2 pi CL_eff). With an NMOS input pair, the
output noise is

    v_hold^2 = 2 gamma1 nf k T / (beta CL_eff)

    nf = 1 + (gamma3 gm3 + gamma9 gm9) / (gamma1 gm1)

where gamma is a device's drain-noise density against 4 k T gm, M1 the input device, M3 the folding
source and M9 the mirror device. In track the OTA is in unity gain through S_bp with Cs, Cx and out's
load together, C_track, on its output, so the noise frozen on X is about 2 gamma1 nf k T / C_track,
times G at out. Neither part depends on gm1 alone: at a fixed UGF a larger gm1 allows a larger load,
and only nf and the load are levers.

The kit's own drain noise sets gamma. Each main device alone at its current in the OTA
(``make device-noise``, tt, schematic sizes):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Device
     - gm (mS)
     - gm/Id (1/V)
     - gamma, 20 MHz
     - gamma, 100 MHz
   * - M1, input pair, 96 um at 0.2 um, 255 uA
     - 4.80
     - 18.8
     - 0.86
     - 0.80
   * - M3, folding source, 190 um at 0.3 um, 390 uA
     - 4.95
     - 12.7
     - 1.57
     - 1.44
   * - M3 at 0.5 um, same w/l
     - 5.08
     - 13.0
     - 1.46
     - 1.41
   * - M3 at 1 um, same w/l
     - 5.18
     - 13.3
     - 1.41
     - 1.41
   * - M9, mirror, 24.6 um at 0.25 um, 135 uA
     - 1.95
     - 14.4
     - 0.95
     - 0.82

A PMOS of this kit has a gamma near 1.44 at any length, 1.8 times that of the NMOS devices here (its
model card sets the thermal-noise coefficient FNTO to 1.85, against 1.0 for the NMOS), so the folding
sources' excess is no short-channel effect. A longer folding source only trims the flicker noise between 4.5 and
30 MHz. The folding sources give 1.86 times the drain noise of an input device (gm times gamma at
100 MHz, tt and ss_hot alike).

With these figures nf is 3.3 at tt. The loop UGF of 203 MHz at tt (schematic) gives CL_eff = 3.3 pF
for beta = 0.88, and the track loop's 164 MHz gives C_track = 4.7 pF, so the hand estimate is 86 uVrms
in hold and 77 uVrms in track, against the bench's 107 and 87 uVrms (schematic, tt). The rest is the
boosters, the cascodes and S_fb in hold, and the loop's noise bandwidth, which a second pole at 71 deg
of margin widens over the first-order pi/2 f_u. kT/C is 68 uVrms at tt (G = 1.13, Cs = 1.00 pF), so
the hand estimate of the whole is 134 uVrms against the bench's 154 uVrms.

The levers
----------

Each lever was run alone on the design as it stood before this work, with the noise bench at tt,
ss_hot and ff_hot and the loop rows at the slow corners (``make noise-attempts``, noise_levers.txt,
schematic). That design gave 320 uVrms at tt and 362 uVrms at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Lever
     - tt (uVrms)
     - ff_hot (uVrms)
     - Supply (mA)
     - What it costs
   * - none (the earlier design)
     - 320
     - 362
     - 0.671
     - hold margin 66.6 deg, track 66.6 deg
   * - (a) folding sources at 0.5 um, mirror at 1 um, same w/l
     - 340
     - 384
     - 0.667
     - more capacitance on the folding and mirror nodes; the operating point fails at ss_cold
   * - (b) cascode branches from 115 to 65 uA
     - 302
     - 343
     - 0.568
     - hold margin 62.9 deg (folding-node pole)
   * - (c) input pair at twice the current and 0.2 um, 1.6 pF on out, S_bp 30 um
     - 189
     - 214
     - 0.915
     - hold 61.7 deg, track 61.6 deg
   * - (d) top booster's pair at 27 uA and its sources at 41 uA
     - 312
     - 354
     - 0.692
     - none seen
   * - (e) 2 pF on vcm at the OTA
     - 317
     - 359
     - 0.671
     - area; it gains 1.3 deg of hold margin
   * - (f) S_bp at half its width
     - 321
     - 364
     - 0.671
     - track margin 55.2 deg

(a) buys nothing: gamma does not fall with length, and the larger gates and junctions lower the
folding- node and mirror poles, which widens the noise bandwidth. (b) lowers gm3 in proportion to I1 +
Ib (by a fifth) and gm9 with Ib (by almost half), but the cascodes' gm falls with it and the folding
node's pole moves towards the UGF. (c) is the lever that works: gm1 grows more than twice (twice the
current, and 0.2 um for a higher gm/Id) at about the same UGF, so the load can grow with it, and since
I3 = I1 + Ib grows less than gm1, nf falls too. It costs the supply current and the margins, which the
track loop recovers with a wider S_bp. (d) matters once (c) has been taken: the top booster's
input-referred noise reaches fold2 through the folding node's capacitance, and in the first cuts of
the larger OTA it gave a quarter of the hold noise power. (e) is small on the earlier pair but grounds
M1's gate above the reference's source resistance, which the wider pair needs for its margin, and it
filters the reference's own noise. On today's design (the e_today entry) the 2 pF is worth more:
without it the noise is 159 uVrms at tt instead of 156, the hold margin 63.8 deg instead of 68.1 and the
track margin 61.4 deg instead of 65.2 (schematic, ss_cold). (f) shows that the track part is set by C_track and nf and not by
S_bp's bandwidth, which must stay above the track loop's UGF.

The bias lines carry common-mode noise: vbp moves M3 and M4 together, and their currents reach out
with opposite signs through the mirror, so the bias generator's devices give about 9 uVrms in hold
together (schematic, tt). The vcm input is the OTA's non-inverting input, so the reference's noise
reaches out like the OTA's own; its source is counted apart in the datasheet. iref feeds the bias
lines only.

The attempts
------------

Three attempts, each a whole design run at every corner with every row that the loop, boost, step,
startup, near-Nyquist, linearity (ss_cold) and offset benches feed, are in
doc/records/noise_attempts.txt (schematic). Attempt 3 was adopted. Today's design is attempt 3 with
S_bp's PMOS trimmed from 36 to 35 um and the track load S_tl added, so the datasheet's Results give
its figures, and this table gives the attempts as they were run.

.. list-table:: Attempts, schematic (worst over the four corners; loop rows at 0.35, 0.55, 0.6 and 0.75 V)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - Earlier design
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Limit
     - Attempt 3 as adopted, extracted core
   * - Change
     - 
     - cascode branches 115 to 70 uA, booster, vcm capacitor
     - input pair at twice the current and 0.2 um, 1.6 pF on out, S_bp 30 um
     - input pair at 2.3 times the current and 0.2 um, 2.1 pF on out, S_bp 40 um, S_fb 1.5 times
     - 
     - 
   * - Noise at tt (uVrms)
     - 320
     - 289
     - 173
     - 156
     - 150 (stretch)
     - 161
   * - Noise at ss_hot (uVrms)
     - 345
     - 311
     - 185
     - 166
     - 150 (stretch)
     - 172
   * - Supply current at tt (mA)
     - 0.671
     - 0.609
     - 0.935
     - 1.023
     - 1.1
     - 1.023
   * - Loop UGF (MHz)
     - 196.2
     - 210.9
     - 168.4
     - 159.0
     - 150
     - 156.0
   * - Hold margin (deg)
     - 66.6
     - 64.9
     - 64.9
     - 68.1
     - 60
     - 66.0
   * - Track margin (deg)
     - 66.6
     - 66.9
     - 64.1
     - 65.2
     - 60
     - 64.0
   * - Bottom booster margin (deg)
     - 49.9
     - 55.5
     - 61.6
     - 65.3
     - 45
     - 64.2
   * - Top booster margin (deg)
     - 58.3
     - 52.7
     - 54.7
     - 56.2
     - 45
     - 51.2
   * - Settling, 10 mismatch samples (mV)
     - 0.014
     - 0.020
     - 0.082
     - 0.123
     - 0.5
     - 0.079
   * - Linearity at ss_cold (mV)
     - 0.009
     - 0.006
     - 0.009
     - 0.010
     - 2
     - 0.012 to 0.016 (every corner)
   * - First held value after power-up (mV)
     - -0.20
     - -0.23
     - -1.41
     - 1.18
     - within 2
     - -0.74
   * - Near-Nyquist SNDR, transistors (dB)
     - 70.1
     - 71.0
     - 77.1
     - 78.4
     - 60
     - 77.3
   * - Bootstrap stress (V)
     - 1.484
     - 1.484
     - 1.486
     - 1.483
     - 1.65
     - 1.483

Every attempt meets every row at every corner. Attempt 1 buys 10 % at less current, and attempts 2
and 3 buy most of the rest with the load and the current. Attempt 3 has the lowest noise, and its
margins are held by the shorter mirror, the wider S_fb and S_bp and the retrimmed clock drivers
(doc/notes/noise-margins-at-crossings.rst, noise-clock-drivers.rst). Its extracted figures are from
``signoff run signoff/karsett.toml`` on attempt 3 as adopted, before the trim and the track load. The
extraction costs 2 % of the UGF, 2 deg of the hold margin and 5 deg of the top booster's margin,
mostly through the wiring of fold1 and fold2 (64 fF each). The startup row's first held value carries
S_bp's charge injection, which the wider switch made larger (doc/notes/noise-bypass-switch-charge.rst).

The floor
---------

At the supply row's 1.1 mA the OTA keeps about 0.85 mA after the boosters, the bias and the clock
generator. The UGF row fixes CL_eff / gm1 at ss_hot, so the hold noise falls only as 1/gm1: v_hold^2 =
2 gamma1 nf k T 2 pi f_u / (beta^2 gm1). M3 must carry I1 + Ib at the Vdsat that the top stack allows
(M4 and M6 share 0.33 V at ss_hot with out at 0.75 V), so gamma3 gm3 stays near 1.2 gamma1 gm1 (I1 +
Ib) / I1 (1.86 gamma1 gm1 today), and with the mirror and the boosters nf cannot fall much below 2.5
while the cascode branches must carry enough current for the folding-node pole. Today's design pushed
until the supply is 1.07 mA and the UGF 145 MHz at ss_hot, below the row even on the schematic, gives
145 uVrms at tt, 155 at ss_hot and 165 at ff_hot (the floor entry of noise_levers.txt). kT/C alone is
68 to 79 uVrms. The stretch row's 150 uVrms at every corner is therefore out of reach in this topology
at 1.1 mA; it is met at tt only with no margin left on the UGF and supply rows.

For the ADC
-----------

The model carries the whole noise estimate (kT/C and the rest as two seeded terms), so its spectra
are what the ADC sees from the front end. Near Nyquist (12.45 MHz, 4096 samples, 200 mV peak) it gives
59.9 dB at ss_cold, 58.4 dB at ss_hot, 59.0 dB at tt and 57.8 dB at ff_hot (``make spectra``,
parameters from the extracted core), flat within 0.02 dB from 0.41 MHz, against 51.6 to 53.7 dB
before. The stretch row sndr (54 dB at the slow corners) is met. The plan's aim of 62 dB at every
corner is not: it needs about 110 uVrms, below the floor above.

Over the 0.4 V input range a 10-bit quantiser adds 113 uVrms (q / sqrt 12). With the front end's
159 uVrms at tt (extracted core) the two give 195 uVrms and an SNR of 57.2 dB for a full-scale tone,
9.2 effective bits, against 52.2 dB with the earlier 326 uVrms. The front end is still the larger
of the two.
