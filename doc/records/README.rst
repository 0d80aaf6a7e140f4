Records
=======

The files here are written by make targets from ``signoff sim`` runs. They are not part of the check.
Each file says in its first line which target wrote it; whether a run used the schematic or the
extracted core is said below.

headroom.txt
  ``make headroom``: Vds less Vdsat of every OTA device and of the tail, at ss_cold and ss_hot with
  out held at 0.35 and 0.75 V, and the OTA's open-loop gain. Schematic, since the bench reads device
  operating points, which the extracted netlist renumbers. Negative values are devices below Vdsat.
  M6 at ss_hot with out at 0.75 V (-41 mV) and the top booster's output cascode xm30 there (-21 mV)
  are the ones in the signal path, as listed in signoff/pending.

  The bench also sweeps inp with out held. cm_down_mv is how far the input common mode can fall from
  vcm = 0.75 V before the tail leaves saturation (147 mV at ss_cold, 161 mV at ss_hot, more than
  tail_margin_mv because the tail node follows inp with a slope near 0.8), and cm_up_mv is how far
  it can rise before an input device does. The rise ends above the 1.08 V supply at both corners
  (cm_high_v is 1.38 and 1.22 V), so the tail alone bounds the range.

headroom_nodes.txt
  ``make headroom-nodes``: bench/nodes.sp prints the OTA's node voltages at the headroom bench's
  operating points (ss_cold and ss_hot, out at 0.35 and 0.75 V) on the schematic and on the extracted
  core, and the table marks every difference over 3 mV. None is marked, and the largest is 1 uV, the
  printed resolution, since the extraction adds capacitance only and the drawn devices keep the
  schematic's sizes.

poles.txt
  ``make poles``: bench/poles.py drives a test current into one OTA node at a time in the loop bench's
  hold network (extracted core, ss_cold and ss_hot, held values 0.35, 0.55 and 0.75 V) and takes the
  node's pole where its impedance phase last falls through -45 deg, as a frequency and as a ratio to
  the loop UGF of the same run. The booster doublets are estimates, taken as the booster loops'
  unity-gain frequencies. The mirror node is the lowest non-dominant pole, near four times the UGF,
  and the table gives each figure's range over the three held values.

  .. list-table::
     :header-rows: 1

     * - Figure
       - ss_cold
       - ss_hot
     * - Loop UGF
       - 257 to 267 MHz
       - 189 to 192 MHz
     * - mir
       - 973 to 993 MHz, 3.69 to 3.86
       - 746 to 753 MHz, 3.91 to 3.98
     * - fold1
       - 2.15 to 2.18 GHz, 8.09 to 8.44
       - 1.71 to 1.72 GHz, 8.92 to 9.04
     * - fold2
       - 2.50 to 2.67 GHz, 9.38 to 10.4
       - 2.02 to 2.07 GHz, 10.6 to 10.9
     * - src1, src2
       - 2.64 to 2.75 GHz, 10.2 to 10.6
       - 2.07 to 2.19 GHz, 10.8 to 11.5
     * - Bottom booster doublet (estimate)
       - 396 to 420 MHz, 1.54 to 1.58
       - 272 to 301 MHz, 1.44 to 1.57
     * - Top booster doublet (estimate)
       - 308 to 328 MHz, 1.16 to 1.27
       - 215 to 254 MHz, 1.12 to 1.34

headroom_mismatch.txt
  ``make headroom-mismatch``: the same bench over 30 fixed-seed mismatch samples at ss_cold and ss_hot
  (records/headroom.toml), worst sample of each row. Schematic. The current sources M3, M4, M9 and
  M10 keep Vdsat in every sample (3.5 mV at least, M4), and the gain is 60.0 dB or more.

smallstep.txt
  ``make smallstep``: a 1 mV step on vcm, 60 ns into a long hold at tt, against the hold-phase margin
  of the loop bench at the same held value. Extracted core. It overshoots by 1.1 to 2.0 % with 68.5 to
  69.7 deg of margin, about what a two-pole loop with 70 deg gives (1.5 %), and shows no ringing.
  On the schematic of the first cut, with 69.8 to 70.9 deg, it overshot by 0.15 to 0.53 %.

headroom_attempts.txt
  Three attempts to keep the current sources M3, M4, M9 and M10 in saturation under 30 mismatch
  samples at ss_cold and ss_hot (schematic, ``records/headroom.toml``, each on a copy of the project
  with one change). Attempt 3 is the design now. Written from the runs' logs, not by a make target.

junctions.txt
  ``make junctions``: the step bench at ss_cold, ss_hot and ff_lowv_hot (ff, 1.08 V, 85 C) on the
  extracted core, and bench/junction.sp, which holds the sampler's schematic at its hold-phase levels
  with X forced to 1.10, 1.15 and 1.20 V and a 0.75 V sample held while vin sits at 0.35 V.

  X peaks at 1.13 V at ss_cold, 1.12 V at ss_hot and 1.09 V at ff_lowv_hot, at most 50 mV above the
  supply, and spends 0.33 ns (ff_lowv_hot) to 1.04 ns (ss_cold) above it over the whole run. At that
  level S_bp's PMOS is also weakly on, since its gate sits at vdd, so the current out of X is mostly
  channel current. It is under 2 nA at the slow corners and under 26 nA at ff_lowv_hot, where X
  rises only 9 mV above the supply, so the charge lost is at most about 9 aC, 9 uV on Cs, even if every
  excursion counted. Only the excursion at the start of hold can move the held value, since S_bp
  resets X in track.

  In the second stretched hold of the step bench a 0.75 V sample is held while vin falls to 0.35 V
  (at 441 ns) across the open bootstrapped S_in. Its NMOS then leaks 4.4 nA at ff_lowv_hot between
  plate A and vin (input_leak_na), and plate A is tied to out by S_fb in hold, so the OTA supplies it.
  The held value of that hold moves by at most 1.7 uV between 18 and 200 ns at the three corners
  (settle_2_mv). The earlier transmission gate's PMOS well, tied to vin, drew 11 nA there.

crossings.txt
  ``make crossings``: the loop, boost, step and startup benches once at each crossing of the
  specification's ranges (records/crossings.toml): ss_cold, ff at 1.08 V and 85 C, ff at 1.32 V and
  -40 C, ss with bcs passives at both temperatures, and ff with wcs passives at both temperatures.
  The core is extracted and the sampler with the bootstrap and the clock generator are schematics,
  which is why signoff labels the rows "on the schematic". Failed runs stay in the record; none
  failed. Every row that these benches feed holds at every crossing: the lowest hold margin is
  62.6 deg and the lowest track margin 63.9 deg (ss with bcs passives, -40 C), the lowest booster
  margin 49.6 deg (ff, -40 C). The p1a advance is 181 ps or more, the switch's gate falls 215 ps or
  more ahead of p2, and the other gaps are 220 ps or more (ff, -40 C) and 0.80 ns or less (ss with bcs
  passives, 85 C). True and complement edges lie within 24 ps. The step bench's clock budgets that the
  transmission gate's load missed here (p2 fall skew -30.5 ps at ff, 1.08 V, 85 C; p2 to p1a 0.89 ns at
  ss_cold; p1 to p2 205 ps at ff, -40 C) are met since the clock generator was retrimmed
  (doc/notes/clkgen-bootstrap-load.rst): -14.8 ps, 0.774 ns and 261 ps.

noise.txt
  ``make noise``: the noise bench (bench/noise.sp) at the four corners on the extracted core, and once
  on the schematic at tt, which names the leading devices because the extracted core renumbers them.
  The estimate is above the 150 uVrms stretch limit at every corner, from 292 uVrms at ss_cold to
  369 uVrms at ff_hot, and 326 uVrms at tt is 1.18 times the hand estimate. The folding sources M3
  and M4 carry 46 % of it: an operating-point print of the same deck on the schematic at tt gives
  each of them 3.3 times the drain noise of an input device (gm of 2.80 against 1.46 mS, and 1.7
  times the noise per gm in the kit's model), where the hand estimate took 1.9 from the ratio of gm.

  The noise of the benches' 1 kohm vcm source resistor is counted apart (vcm_source_uvrms), in hold
  and in track like the IP's devices, and is left out of the total: 98 to 111 uVrms, above kT/C at
  every corner. vcm_ktc_ohm is the source resistance at which it would equal kT/C, from 319 ohm at
  ss_cold to 462 ohm at ff_hot (391 ohm at tt), so the ADC's reference must drive vcm through less
  than about 320 ohm. The figure scales the power with the resistance. The noise bench at ss_cold with
  rref at 319 ohm (``--at rvcm=319``, extracted core) gives 54.8 uVrms against 55.1 uVrms of kT/C.

spectra.txt
  ``make spectra``: the model bench at the four corners on the extracted core, with the bootstrapped
  input switch, whose parameter files are copied to model/params/, then the model alone on 4096
  samples of five coherent tones from 0.41 to 12.45 MHz at each corner (records/spectra.py). Failed
  runs stay in the record as FAILED. The model carries the whole noise estimate, kT/C and the OTA and
  the other switches from .noise (292 uVrms at ss_cold to 369 uVrms at ff_hot), and the SNDR is set by
  it: 53.7 dB at ss_cold, 52.1 dB at ss_hot, 52.7 dB at tt and 51.6 dB at ff_hot, within 0.03 dB from
  0.41 MHz to near Nyquist. doc/plots/spectrum.png is the near-Nyquist tone at ss_cold.

model_sine.txt
  ``make model-sine``: the model bench (bench/model.py) at the four corners on the extracted core, with
  the bootstrapped input switch. It takes the model's parameters from block simulations, then runs
  the step bench's stimulus and 64 samples of a 12.1 MHz tone, 200 mV peak at 0.55 V, on the
  transistors and, with the same stimulus, on the model with its noise off. error_mv is the worst
  difference on the step bench's held values, sine_error_mv the worst over the tone's held values with
  no delay fitted between the two (0.11 mV at tt to 0.33 mV at ss_cold), and each side's worst residual
  against a fitted sine and SNDR over the 64 samples follow. sndr_db is the model alone on 1024
  samples of a 12.4 MHz tone with its whole noise, kT/C (ktc_uvrms) and the OTA and the other switches
  in hold and track (noise_rest_uvrms), both from the bench's own run of bench/noise.sp. sample_ns is
  the instant at which S_bp stops taking charge, from ramps on the transistors, 67 to 86 ps ahead of
  p1a's fall through vdd/2 (p1a_fall_ns). beta is the hold loop's feedback factor and noise_beta the
  inverse of the noise gain (doc/notes/model-feedback-factors.rst). out_low_v and out_high_v are the
  held values of an input at each rail.

  Most of what sine_error_mv still shows is an amplitude error, 0.16 % at ss_cold. The model's input
  network is one pole whose time constant is fitted to the phase of plate A against the input at
  10 MHz (0.81 ns at ss_cold), but the magnitude there fits 0.35 ns, so the model attenuates the tone
  slightly more than the transistors do. The transistors' own distortion on the tone (fit residual
  0.06 mV at ss_cold) is also above the model's (0.013 mV).

switch_ron.txt
  ``make switch-ron``: bench/ron.sp holds the bootstrapped input switch and a copy of the earlier
  transmission gate (20 um NMOS, 30 um PMOS with its well on vin) side by side, each between an ideal
  source at vin and a test current, with the real phases of the clock generator after one hold and
  the clock then low. Schematic, ss_cold and ff_hot, vin from 0 to 1.2 V. From 0.3 to 0.8 V the
  bootstrap runs from 24.0 to 30.4 ohm at ss_cold and 18.3 to 20.0 ohm at ff_hot, against 92 to
  453 ohm and 72 to 77 ohm for the gate. The body effect of the bulk on vss keeps the bootstrap's
  resistance 27 % higher at 0.8 V than at 0.3 V at ss_cold (doc/notes/bootstrap-sizing.rst).

switch_sndr.txt
  ``make switch-sndr``: the near-Nyquist bench (bench/nyquist.sp, 64 held samples of a 12.1 MHz tone,
  noiseless, extracted core) on the product and on a copy under build/ with
  records/transmission_gate.patch, which restores the earlier transmission gate and the clock
  generator sized for it. The bootstrap gives 69.8 dB at ss_hot to 79.3 dB at ff_hot, and the gate
  40.5 dB at ss_cold, 51.9 dB at ss_hot, 59.7 dB at tt and 75.7 dB at ff_hot. The gate's figures are
  within 0.2 dB of the transistor column of model_sine.txt as it stood with the gate, and the
  bootstrap's within 0.5 dB of today's. The table also gives the bootstrap's largest terminal
  voltage (1.48 V at ff_hot) and its switch's gate-to-bulk voltage.

load_timing.txt
  ``make load-timing``: the step bench's clock phases relative to the clk edges at the four corners
  and the crossings (records/crossings.toml), extracted core, and the load bench (bench/load.sp) at
  ss_cold and ff_hot with held values of 0.35, 0.55 and 0.75 V. records/load_timing.py takes the
  window from the phases and checks that the load bench connects no earlier than its start.

  In the real system the 0.5 pF on out is the ADC's sampling capacitor, which arrives charged to
  what its last conversion left. Its charge must not reach out before p1a opens S_bp, and out
  leaves the held value when p2 falls. The window, in clk terms at 25 MS/s with a 50 % clock:

  .. list-table::
     :header-rows: 1

     * - Edge
       - Limit
       - Basis
     * - Connect
       - at least 1.7 ns after clk rises
       - p1a falls at most 0.663 ns after clk (ss_cold), plus 1 ns for the edge's tail, the ADC's
         own switch edge and clock skew; p2 rises at most 1.65 ns after clk (ss, bcs passives, 85 C)
     * - Release
       - from 0.35 ns before clk falls, up to clk's fall
       - out is settled 18 ns after p2 rises, and p2 falls at least 0.227 ns after clk falls (ff,
         -40 C)

  The load bench replaces the permanent load by a 0.5 pF cap_cmim, reset in track to 0 V or to the
  supply and connected to out 1.7 ns after clk rises through an NMOS, whose gate is lifted to vdd
  above out like the ADC's own switch (doc/notes/load-bench-adc-switch.rst), and 100 ohm. Out settles
  to within 0.017 mV of the 200 ns value 18 ns into hold at both corners and all three held values.
  The held value is 0.12 to 0.18 mV above the input at ss_cold and 0.54 to 0.69 mV at ff_hot. About
  0.39 mV of the latter is an offset that the lighter load on out in track adds to S_bp's charge into
  X: with the 0.5 pF also on out permanently the same run at 0.35 V gives 0.23 and 0.29 mV. A
  capacitor left at the supply ends 0.01 to 0.07 mV away from one left at 0 V.

input_range.txt
  ``make input-range``: bench/inputrange.sp samples a staircase of dc levels from 0.1 to 1.0 V in
  50 mV steps, each held for 220 ns, at the four corners on the extracted core. bench/post.py takes the
  widest run of adjacent levels around 0.55 V whose held values 18 ns into hold lie within 2 mV of a
  line through them and within 0.5 mV of their 200 ns value. The record lists each level against the
  range's line, its settling and the summing node's peak in its hold.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Range
       - Worst against the line
       - Worst settling
     * - tt
       - 0.20 to 1.00 V
       - 0.61 mV
       - 0.35 mV
     * - ss_cold
       - 0.15 to 0.90 V
       - 0.13 mV
       - 0.21 mV
     * - ss_hot
       - 0.25 to 0.85 V
       - 0.41 mV
       - 0.013 mV
     * - ff_hot
       - 0.20 to 1.00 V
       - 0.49 mV
       - 0.48 mV

  At tt and ff_hot the range reaches the top of the staircase. At the first level below the range the
  held value lies above the line and is still 0.6 to 4.3 mV from its final value 18 ns into hold, as
  out nears the bottom of the OTA's swing, where the output NMOS stack leaves saturation. Above the
  range (ss_hot from 0.90 V, ss_cold from 0.95 V) the held value falls 6 to 7 mV short of the line,
  as the output PMOS stack runs out of headroom. The rated range of 0.35 to 0.75 V lies inside the
  measured one at every corner. The transmission gate that S_in was before gave the same ranges, so
  for a dc input the OTA and not the input switch sets them.

overrange.txt
  ``make overrange``: bench/overrange.sp samples 0 V and the supply twice each among normal samples
  of 0.35, 0.55 and 0.75 V, at ss_cold and ff_hot and at ss, 1.32 V, -40 C, on the extracted core,
  and the power-up bench at ss_cold and ff_hot with inputs of 0.45 V (the startup row's) and 0.75 V.
  recovery_mv is the worst difference of the sample after an overrange from the same level's sample
  far from any (18 ns into hold), second_mv the one after that, and before_mv the sample held while
  the input moves to the overrange level.

  The next sample recovers to within 0.022 mV at every corner, and the sample held while the input
  moves to a rail moves by at most 0.043 mV (ff_hot). The summing node peaks at 1.37 V after a 0 V
  sample, 0.29 V above the supply at ss_cold, and falls to 0.23 V after a supply sample, while out
  clips between 0.014 and 1.28 V. The bootstrap's largest terminal voltage with its input at a rail is
  1.43 V at ss_cold and 1.53 V at ff_hot, but 1.67 V at ss, 1.32 V, -40 C (xoff_cascode, Vds, for
  about 1 ns at the start of each track), which is over the kit's 1.65 V and listed in
  signoff/pending. With the earlier transmission gate the held sample moved by 0.33 mV at ff_hot while
  the input went to 0 V, since that gate's PMOS well followed vin and was forward-biased from plate A.

  The first held value after power-up is -0.06 mV off at ss_cold and 0.19 mV off at ff_hot with a
  0.45 V input, and -0.19 mV off at ff_hot with 0.75 V, but 18.5 mV off at ss_cold with 0.75 V: the
  start-up sense pair gives the boost capacitor only a partial charge in track, so the startup row,
  which this record runs at 0.75 V too, is missed there and the case is listed in signoff/pending.
  Before the bootstrap had its start-up sense pair it was about 300 mV off
  (doc/notes/bootstrap-start-up.rst).
