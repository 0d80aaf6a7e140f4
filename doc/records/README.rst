Records
=======

The files here are written by make targets from ``signoff sim`` runs. They are not part of the check.
Each file says in its first line which target wrote it; whether a run used the schematic or the
extracted core is said below.

headroom.txt
  ``make headroom``: Vds less Vdsat of every OTA device and of the tail, at ss_cold and ss_hot with
  out held at 0.35 and 0.75 V, and the OTA's open-loop gain. Schematic, since the bench reads device
  operating points, which the extracted netlist renumbers. Negative values are devices below Vdsat.
  M6 at ss_hot with out at 0.75 V (-47 mV) and the top booster's output cascode xm30 there (-29 mV)
  are the ones in the signal path, as listed in signoff/pending.

  The bench also sweeps inp with out held. cm_down_mv is how far the input common mode can fall from
  vcm = 0.75 V before the tail leaves saturation (161 mV at ss_cold, 195 mV at ss_hot, more than
  tail_margin_mv because the tail node follows inp with a slope near 0.8), and cm_up_mv is how far
  it can rise before an input device does. The rise ends above the 1.08 V supply at both corners
  (cm_high_v is 1.36 and 1.20 V), so the tail alone bounds the range.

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
  unity-gain frequencies. The folding node fold1 is the lowest non-dominant pole, near 7.6 times the
  UGF, and the table gives each figure's range over the three held values.

  .. list-table::
     :header-rows: 1

     * - Figure
       - ss_cold
       - ss_hot
     * - Loop UGF
       - 207 to 208 MHz
       - 155 to 159 MHz
     * - mir
       - 1.73 GHz, 8.31 to 8.37
       - 1.39 GHz, 8.73 to 8.92
     * - fold1
       - 1.57 GHz, 7.54 to 7.59
       - 1.26 GHz, 7.90 to 8.08
     * - fold2
       - 2.00 to 2.12 GHz, 9.60 to 10.3
       - 1.61 to 1.65 GHz, 10.2 to 10.6
     * - src1, src2
       - 3.36 to 3.67 GHz, 16.1 to 17.6
       - 2.61 to 2.93 GHz, 16.4 to 18.9
     * - Bottom booster doublet (estimate)
       - 277 to 292 MHz, 1.34 to 1.40
       - 187 to 207 MHz, 1.18 to 1.33
     * - Top booster doublet (estimate)
       - 256 to 271 MHz, 1.23 to 1.31
       - 185 to 215 MHz, 1.19 to 1.35

headroom_mismatch.txt
  ``make headroom-mismatch``: the same bench over 30 fixed-seed mismatch samples at ss_cold and ss_hot
  (records/headroom.toml), worst sample of each row. Schematic. The current sources M3, M4, M9 and
  M10 keep Vdsat in every sample (0.67 mV at least, M10, and 4.7 mV, M4), and the gain is 64.2 dB or
  more. The boosted cascodes M6 (ss_hot, out at 0.75 V) and M8 (ss_hot, out at 0.35 V) fall to
  -67 and -7.2 mV.

smallstep.txt
  ``make smallstep``: a 1 mV step on vcm, 60 ns into a long hold at tt, against the hold-phase margin
  of the loop bench at the same held value. Extracted core. It shows no overshoot with 68.9 to
  69.9 deg of margin, where a two-pole loop with 70 deg would give about 1.5 %, and no ringing. The
  design before the noise work overshot by 1.1 to 2.0 % with 68.5 to 69.7 deg.

headroom_attempts.txt
  Three attempts to keep the current sources M3, M4, M9 and M10 in saturation under 30 mismatch
  samples at ss_cold and ss_hot (schematic, ``records/headroom.toml``, each on a copy of the project
  with one change), made on the design before the noise work, whose attempt 3 was adopted then.
  Written from the runs' logs, not by a make target. The lower-noise OTA changed the branch currents,
  and xmpdb went from 5.25 to 5.0 um with it (doc/notes/noise-cascode-headroom.rst).

junctions.txt
  ``make junctions``: the step bench at ss_cold, ss_hot and ff_lowv_hot (ff, 1.08 V, 85 C) on the
  extracted core, and bench/junction.sp, which holds the sampler's schematic at its hold-phase levels
  with X forced to 1.10, 1.15 and 1.20 V and a 0.75 V sample held while vin sits at 0.35 V.

  X peaks at 1.10 V at ss_cold and ss_hot, 20 mV above the supply, for 0.61 to 0.63 ns over the
  whole run, and at 1.08 V at ff_lowv_hot, where it stays below the supply. At that level S_bp's PMOS
  is also weakly on, since its gate sits at vdd, so the current out of X is mostly channel current. It
  is under 2 nA at the slow corners at 1.10 V, so the charge lost is about 1 aC, 1 uV on Cs. At
  ff_lowv_hot the 40 um S_bp would draw 93 nA at 1.10 V, but X does not get there. Only the excursion
  at the start of hold can move the held value, since S_bp resets X in track.

  In the second stretched hold of the step bench a 0.75 V sample is held while vin falls to 0.35 V
  (at 441 ns) across the open bootstrapped S_in. Its NMOS then leaks 4.4 nA at ff_lowv_hot between
  plate A and vin (input_leak_na), and plate A is tied to out by S_fb in hold, so the OTA supplies it.
  The held value of that hold moves by at most 6.7 uV between 18 and 200 ns at the three corners
  (settle_2_mv). The earlier transmission gate's PMOS well, tied to vin, drew 11 nA there.

crossings.txt
  ``make crossings``: the loop, boost, step and startup benches once at each crossing of the
  specification's ranges (records/crossings.toml): ss_cold, ff at 1.08 V and 85 C, ff at 1.32 V and
  -40 C, ss with bcs passives at both temperatures, and ff with wcs passives at both temperatures.
  The core is extracted and the sampler with the bootstrap and the clock generator are schematics,
  which is why signoff labels the rows "on the schematic". Failed runs stay in the record; none
  failed. Every row that these benches feed holds at every crossing: the lowest hold margin is
  63.1 deg, the lowest track margin 63.9 deg with the ADC's capacitor released, as the ADC has it in
  track, and 65.9 deg with it kept (ss with bcs passives, -40 C), the lowest booster
  margin 49.3 deg (ff, -40 C), and the first held value after power-up lies within -1.56 mV (ff,
  1.08 V, 85 C) and 1.77 mV (ff, 1.32 V, -40 C). The p1a advance is 173 ps or more, the switch's gate
  falls 228 ps or more ahead of p2, and the other gaps are 220 ps or more (ff, -40 C) and 0.79 ns or
  less (ss with bcs passives, 85 C). True and complement edges lie within 24 ps. The lower-noise OTA
  first left 57.4 and 58.8 deg of hold and track margin at ss with bcs passives, -40 C, and 36 um of
  S_bp's PMOS left -2.12 mV after power-up at ff, 1.08 V, 85 C; the fixes are in
  doc/notes/noise-margins-at-crossings.rst and noise-bypass-switch-charge.rst.

noise.txt
  ``make noise``: the noise bench (bench/noise.sp) at the four corners on the extracted core, and once
  on the schematic at tt, which names the leading devices because the extracted core renumbers them.
  The estimate is 142 uVrms at ss_cold, 159 uVrms at tt, 169 uVrms at ss_hot and 180 uVrms at
  ff_hot, above the 150 uVrms stretch limit at every corner but ss_cold, and 159 uVrms at tt is 1.18
  times the hand estimate of doc/noise.rst. The folding sources M3 and M4 carry 34 % of it and the
  input pair 18 % (schematic at tt). Each folding source carries 1.86 times the drain noise of an input
  device (doc/records/device_noise.txt). The design before the noise work gave 292 to 369 uVrms.

  The noise of the benches' 1 kohm vcm source resistor is counted apart (vcm_source_uvrms), in hold
  and in track like the IP's devices, and is left out of the total: 52 to 70 uVrms, below kT/C at
  every corner, since the 2 pF on vcm filters it. vcm_ktc_ohm is the source resistance at which it
  would equal kT/C, from 1.20 kohm at ss_cold to 1.32 kohm at ss_hot, so the ADC's reference must
  drive vcm through less than about 1.1 kohm. The figure scales the power with the resistance, which
  the capacitor makes conservative: the noise bench at ss_cold with rref at 1202 ohm
  (``--at rvcm=1202``, extracted core) gives 52.8 uVrms against 57.2 uVrms of kT/C.

device_noise.txt
  ``make device-noise``: bench/devices.py places each main OTA device alone, with the size that the ota
  subcircuit gives it, at the current it carries in the OTA (M1 255 uA, M3 390 uA, M9 135 uA, xm25
  41 uA), drain held in saturation, and reads its drain-noise density at 20 and 100 MHz against
  4 k T gm (gamma), with its gm, gm/Id and Vdsat. M1 is also run at 0.3 um, M3 at 0.5, 1 and 2 um and
  M9 at 1 um, each with the same w/l. Schematic sizes, at the four corners. The kit's PMOS gives
  gamma near 1.44 at every length, against 0.80 for the input device, so m3_m1_noise_ratio, the
  folding source's drain noise against an input device's, is 1.86.

noise_levers.txt
  ``make noise-attempts`` (its first half): records/noise_attempts.py copies the project, edits the
  named instance lines, and runs the noise bench at tt, ss_hot and ff_hot, the supply bench and the
  loop rows at the slow corners on the schematic. Each lever (a) to (f) is one change to the design as
  it stood before the noise work; e_today takes the vcm capacitor out of today's design, and floor
  pushes today's design to the supply and loop ugf rows. A failed run stays in the record: the lever
  (a) copy finds no operating point at ss_cold. doc/noise.rst discusses the figures.

noise_attempts.txt
  ``make noise-attempts`` (its second half): the earlier design and three attempts, each on a copy with
  its edits, with the noise bench and every row that the loop, boost, step, startup, near-Nyquist,
  linearity (ss_cold) and offset benches feed at every corner, on the schematic. Attempt 3 is today's
  design, which signoff run then holds to every row on the extracted core.

spectra.txt
  ``make spectra``: the model bench at the four corners on the extracted core, with the bootstrapped
  input switch, whose parameter files are copied to model/params/, then the model alone on 4096
  samples of five coherent tones from 0.41 to 12.45 MHz at each corner (records/spectra.py). Failed
  runs stay in the record as FAILED. The model carries the whole noise estimate, kT/C and the OTA and
  the other switches from .noise (142 uVrms at ss_cold to 180 uVrms at ff_hot), and the SNDR is set by
  it: 59.9 dB at ss_cold, 58.4 dB at ss_hot, 59.0 dB at tt and 57.8 dB at ff_hot, within 0.02 dB from
  0.41 MHz to near Nyquist. doc/plots/spectrum.png is the near-Nyquist tone at tt.

model_sine.txt
  ``make model-sine``: the model bench (bench/model.py) at the four corners on the extracted core, with
  the bootstrapped input switch. It takes the model's parameters from block simulations, then runs
  the step bench's stimulus and 64 samples of a 12.1 MHz tone, 200 mV peak at 0.55 V, on the
  transistors and, with the same stimulus, on the model with its noise off. error_mv is the worst
  difference on the step bench's held values, sine_error_mv the worst over the tone's held values with
  no delay fitted between the two (0.02 mV at tt to 0.13 mV at ss_cold), and each side's worst residual
  against a fitted sine and SNDR over the 64 samples follow. sndr_db is the model alone on 1024
  samples of a 12.4 MHz tone with its whole noise, kT/C (ktc_uvrms) and the OTA and the other switches
  in hold and track (noise_rest_uvrms), both from the bench's own run of bench/noise.sp. sample_ns is
  the instant at which S_bp stops taking charge, from ramps on the transistors, 81 to 109 ps ahead of
  p1a's fall through vdd/2 (p1a_fall_ns). beta is the hold loop's feedback factor and noise_beta the
  inverse of the noise gain (doc/notes/model-feedback-factors.rst). out_low_v and out_high_v are the
  held values of an input at each rail.

  The model's input network is one pole whose time constant is fitted to the phase of plate A against
  the input at 10 MHz, and it leaves out the bootstrap's own distortion, so the model's noiseless SNDR
  on the tone runs 6 to 9 dB above the transistors'.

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
  records/transmission_gate.patch, which restores the earlier transmission gate with the p1 and p1b
  drivers sized for its 80 fF and keeps the rest of today's design. The bootstrap gives 77.7 dB at
  ss_cold to 86.9 dB at ff_hot, and the gate 40.4 dB at ss_cold, 52.0 dB at ss_hot, 60.0 dB at tt and
  78.8 dB at ff_hot. The table also gives the bootstrap's largest terminal voltage (1.48 V at ff_hot)
  and its switch's gate-to-bulk voltage.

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
       - 1.8 ns after clk rises, the connect that the load bench runs
       - not earlier: p1a falls at most 0.80 ns after clk (ss with bcs passives, -40 C), plus 1 ns for the edge's
         tail, the ADC's own switch edge and clock skew; p2 rises at most 1.81 ns after clk (ss_hot)
     * - Release
       - from 0.19 ns before clk falls, up to clk's fall
       - out is settled 18 ns after p2 rises, and p2 falls at least 0.245 ns after clk falls (ff,
         -40 C)

  The load bench replaces the permanent load by a 0.5 pF cap_cmim, reset in track to 0 V or to the
  supply and connected to out 1.8 ns after clk rises through an NMOS, whose gate is lifted to vdd
  above out like the ADC's own switch (doc/notes/load-bench-adc-switch.rst), and 100 ohm. Out settles
  to within 0.115 mV of the 200 ns value 18 ns into hold at both corners and all three held values.
  The held value is 0.52 to 0.62 mV above the input at ss_cold and 1.33 to 1.48 mV at ff_hot, most of
  it S_bp's charge residue, which the startup row sees too (1.21 mV at ff_hot). A capacitor left at
  the supply ends 0.003 to 0.09 mV away from one left at 0 V. The window opened at 1.7 ns before S_bp
  grew to 40 um, which moved p1a's fall 0.14 ns later at the slow corners.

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
       - 0.90 mV
       - 0.45 mV
     * - ss_cold
       - 0.15 to 0.90 V
       - 0.24 mV
       - 0.25 mV
     * - ss_hot
       - 0.20 to 0.85 V
       - 0.39 mV
       - 0.31 mV
     * - ff_hot
       - 0.25 to 1.00 V
       - 0.032 mV
       - 0.081 mV

  At tt and ff_hot the range reaches the top of the staircase. At the first level below the range the
  held value lies above the line or is still more than 0.5 mV from its final value 18 ns into hold, as
  out nears the bottom of the OTA's swing, where the output NMOS stack leaves saturation. Above the
  range (ss_hot from 0.90 V, ss_cold from 0.95 V) the held value falls 6 to 7 mV short of the line,
  as the output PMOS stack runs out of headroom. The rated range of 0.35 to 0.75 V lies inside the
  measured one at every corner. The transmission gate that S_in was before gave about the same
  ranges on the earlier OTA, so for a dc input the OTA and not the input switch sets them.

overrange.txt
  ``make overrange``: bench/overrange.sp samples 0 V and the supply twice each among normal samples
  of 0.35, 0.55 and 0.75 V, at ss_cold and ff_hot and at ss, 1.32 V, -40 C, on the extracted core,
  and the power-up bench at ss_cold and ff_hot with inputs of 0.45 V (the startup row's) and 0.70 to
  0.75 V.
  recovery_mv is the worst difference of the sample after an overrange from the same level's sample
  far from any (18 ns into hold), second_mv the one after that, and before_mv the sample held while
  the input moves to the overrange level.

  The next sample recovers to within 0.12 mV at every corner (ff_hot), and the sample held while the
  input moves to a rail moves by at most 0.021 mV (ss, 1.32 V, -40 C). The summing node peaks at 1.34 V after a
  0 V sample and falls to 0.30 V after a supply sample, while out clips down to 0.007 V. The
  bootstrap's largest terminal voltage with its input at a rail is 1.44 V at ss_cold and 1.53 V at
  ff_hot, but 1.67 V at ss, 1.32 V, -40 C (xoff_cascode, Vds, for about 1 ns at the start of each
  track), which is over the kit's 1.65 V and listed in signoff/pending. With the earlier transmission
  gate the held sample moved by 0.33 mV at ff_hot while the input went to 0 V, since that gate's PMOS
  well followed vin and was forward-biased from plate A.

  The first held value after power-up is -0.21 mV off at ss_cold and 1.21 mV off at ff_hot with a
  0.45 V input, and 0.56 to 0.67 mV off at ff_hot with 0.70 to 0.75 V, but at ss_cold it is erratic
  with inputs of 0.70 V and more: within 0.34 mV at 0.70 and 0.72 V, 54.7 mV off at 0.74 V and 6.7 mV
  at 0.75 V. The start-up sense pair gives the boost capacitor only a partial charge in track, so the
  startup row, which this record runs at 0.70 to 0.75 V too, is missed there and the case is listed in
  signoff/pending.
  Before the bootstrap had its start-up sense pair it was about 300 mV off
  (doc/notes/bootstrap-start-up.rst).
