Design review
=============

The plan was reviewed by reading, before any design work, by reviewers who had no part in it. A second
reading later added R1 and R2. Gain boosting of the OTA's output cascodes changed the architecture, and
that change was reviewed by a reviewer who had no part in it, with schematic simulations (R3 to R7). The
runs at the crossings of the specification's ranges, the mismatch runs at the slow corners and the drawn
core added R8 to R11, and the real-number model R12. Each finding was checked against the plan, and a
fix or the reason for none is given. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_cold, held value 0.55 V: both devices of a minimum-length switch sit below threshold, so S_fb
       either limits the hold loop's phase margin or, made wide enough, loads out until the UGF at
       ss_hot falls below 150 MHz.
     - serious
     - S_in and S_fb are sized at ss_cold at their most resistive level, with a 0.3 um NMOS (lower
       threshold) and a PMOS whose n-well is tied to the driven side. Their capacitance is counted in
       the loop benches, which run on the real switches.
     - Loop rows at held values 0.35, 0.55, 0.6 and 0.75 V at every corner (loop bench); the 0.55 and
       0.6 V samples of the step bench; ``make crossings`` (doc/records/crossings.txt).
   * - DR2
     - Loop bench with the clock held high: X has no DC path, so the open-loop OTA parks out near a rail
       and the margins are read around the wrong state.
     - serious
     - A bench-only DC path in hold (1 TH in series with a source of vheld minus vcm from out to X). The
       bench prints no figure unless X is within 1 mV of vcm and out within 1 mV of vheld.
     - The operating-point check in bench/post.py at every run of the loop bench, and its test. The
       small-step record at tt (bench/smallstep.sp, doc/records/smallstep.txt) sets overshoot against
       the AC margin.
   * - DR3
     - ss_hot, out at 0.35 V and at 0.75 V: Vdsat at 85 C is 1.4 to 1.7 times its cold value, and the
       output stacks run out of headroom at the range ends.
     - serious
     - Vdsat is budgeted at ss_hot and thresholds at ss_cold. The pole budgets are kept as ratios to
       the UGF.
     - bench/headroom.sp at ss_cold and ss_hot, recorded in doc/records/headroom.txt; the linearity
       and model_agreement rows at ss_hot.
   * - DR4
     - Typical noise: the folding sources and the mirror add to the input pair's noise (noise factor
       about 3.7), about 230 uVrms against the 150 uVrms stretch limit.
     - moderate
     - The budget carries the noise factor. The stretch row is expected to stay unmet.
     - The noise bench (``make noise``, doc/records/noise.txt): 281 to 366 uVrms, the stretch row
       output_noise unmet and listed in signoff/pending.
   * - DR5
     - ss_hot with wcs capacitors: the unity-gain track load is about 1.9 pF, not 1.5 pF, so X barely
       settles within the track phase.
     - moderate
     - The budget uses 1.9 pF and closes at a gm1 of 0.9 mS or more at ss_hot. The residue is linear
       in the previous sample.
     - The linearity row at ss_hot; the track phase margin row.
   * - DR6
     - tt, 1.75 MHz at 200 mV peak: the aperture delay leaves 2.9 mV of quadrature error against the
       input at the sampling edge, which a plain straight-line fit cannot absorb.
     - moderate
     - The held samples are fitted by a three-parameter sine at the known frequency, so one common
       sampling delay is fitted with the line.
     - tests/test_post.py: a delayed ideal sine leaves no residual, a cubic term is found at its size
       and sign, a record that is missing, garbled or too short fails.
   * - DR7
     - tt, X at 0.75 V: a 22 um PMOS in S_bp injects about 4.5 mV, and 12 mV if p1ab rises after p1a
       falls, against the 8 mV offset row.
     - moderate
     - S_bp is sized for about 900 ohm with equal 10 um NMOS and PMOS, so their charge cancels. The
       true and complement edges of every phase switch within 30 ps.
     - The offset row (30 mismatch samples at tt); the clock-edge figures that the step bench prints
       at every corner.
   * - R1
     - ss_cold: a longer NMOS moves the level where S_in and S_fb are most resistive above 0.55 V, so
       the loop and settling rows at 0.35, 0.55 and 0.75 V all pass while the margin inside the
       signal range is lower.
     - serious
     - The on-resistance of S_in and S_fb was swept over 0.35 to 0.75 V at ss_cold. Both peak at
       0.60 V (469 ohm), where they are sized.
     - The project's own rows loop_ugf_worst_ron and phase_margin_worst_ron at a held value of 0.6 V,
       and the fifth sample (0.6 V) of the step bench.
   * - R2
     - Model with A = 1000 and beta = 0.9: settling towards vin A beta/(1 + A beta) refers the gain
       error to 0 V instead of vcm. It is 0.83 mV low at 0.75 V, where the true error vanishes, and
       has the wrong sign at 0.35 V.
     - moderate
     - The model settles towards vcm + (vin - vcm) A beta/(1 + A beta) plus the offset, with A the
       average gain between vcm and the held output.
     - model/karsett.sv's held value, and its test in tests/test_karsett_model.py, which tells this
       expression from the one referred to 0 V; the model_agreement row at every corner.
   * - R3
     - ss_hot, out at 0.75 V, which is every track phase: M6 is 24 mV into triode, the top booster pulls
       its gate down to 0.35 V and leaves its own sink cascode 16 mV. Over 30 mismatch samples the
       gain falls to 62.7 dB at worst.
     - moderate
     - None possible by bias. M4 and M6 need 0.182 and 0.162 V of Vdsat at ss_hot, 0.344 V in the
       0.33 V left at out = 0.75 V and 1.08 V. Three recorded attempts (R5) put the shortfall on M6,
       which is boosted; the gain holds at 60.0 dB or more over 30 mismatch samples. Listed in
       signoff/pending with its best figure.
     - bench/headroom.sp at vout 0.35 and 0.75 V at both slow corners (doc/records/headroom.txt),
       records/headroom.toml with 30 samples (doc/records/headroom_attempts.txt and
       headroom_mismatch.txt).
   * - R4
     - The booster loops had no bench. The bottom booster's loop has 50.9 deg at ss_cold with a held
       value of 0.75 V.
     - moderate
     - bench/boost.py cuts each booster's output line at the cascode gate and probes the loop in the
       hold network.
     - The project's rows booster_bottom_phase_margin and booster_top_phase_margin (at least 45 deg)
       at four held values and every corner.
   * - R5
     - ss_hot and ss_cold, 30 mismatch samples: booster offset (sigma 8.9 mV on fold2, 5.1 mV on src2)
       takes M4 13 to 17 mV and M10 3 mV into triode.
     - moderate
     - The top booster's input pair is 8 um wide instead of 4 um, and the bias generator's triode
       drops are larger (xmpdb 5.25 um, xmndb 2.2 um). M3, M4, M9 and M10 now keep at least 3.5 mV
       over 30 samples at both slow corners (doc/notes/current-sources-under-booster-offset.rst).
     - The project's rows settling_mismatch and step_line_mismatch (10 samples at ss_cold and ss_hot,
       step bench, extracted core); ``make headroom-mismatch`` (doc/records/headroom_mismatch.txt) and
       the three attempts in doc/records/headroom_attempts.txt.
   * - R6
     - tt: the top booster's input reaches out at 0.19 V/V and the bottom one's at 0.10 V/V, because
       M4 and M10 sit near triode. Hand estimate of the noise: about 275 uVrms in all.
     - minor
     - The noise budget carries the booster terms. The stretch row stays unmet.
     - The noise bench's track part reads the charge frozen on X, referred to out, with both
       boosters' devices counted (the top booster's pair gives 2.8 % each at tt).
   * - R7
     - ff_hot: the diode-side cascodes M7, xm18 and xm29 sit 34 to 51 mV in triode, which gives the
       boosters systematic offsets of about 5 mV.
     - minor
     - None in this cut. With the larger triode drops of R5 they sit 41 to 65 mV below Vdsat, and
       the gain is 75.8 dB or more at ff_hot. Listed in signoff/pending.
     - The loop bench's operating-point check at ff_hot.
   * - R8
     - ss_cold, start of hold and start of track: X is kicked to about 1.13 V, 50 mV above the 1.08 V
       supply, so S_bp's PMOS drain junction is forward-biased and its channel weakly on.
     - minor
     - None needed. X spends 0.2 to 0.3 ns above the supply over a whole step run, and the current out
       of X at that level (under 2 nA at the slow corners, about 60 nA at ff, 1.08 V, 85 C) takes at
       most about 12 aC, 12 uV of held value.
     - ``make junctions`` (doc/records/junctions.txt); x_peak_v and x_above_vdd_ns of the step bench
       at every corner.
   * - R9
     - Hold with a 0.75 V sample while vin falls to 0.35 V (the step bench's second stretched hold):
       plate A forward-biases S_in's PMOS well by 0.4 V.
     - minor
     - None needed. The well draws 11 nA at ff, 1.08 V, 85 C from plate A, which S_fb ties to out, so
       the OTA supplies it; the held value moves by 5.8 uV over the hold (extracted core).
     - ``make junctions``; settle_2_mv of the step bench at every corner.
   * - R10
     - ss_cold: after the slew the settling error decays with about 4 ns instead of the loop's 0.7 ns
       (68 uV at 6 ns, 4 uV at 18 ns).
     - minor
     - None needed. The cause is vbn, kicked through M0's gate-drain capacitance while the tail node
       swings, recovering through its decoupler (doc/notes/settling-tail-vbn.rst).
     - The settling row on the extracted core at every corner, and its mismatch row.
   * - R11
     - Drawn core: the folding nodes and the mirror node carry about 35 fF of wiring against the 5 fF
       estimate, and the booster outputs about 17 fF against 3 fF.
     - moderate
     - The hold loop keeps 66 deg or more. The top booster's loop fell to 43.3 deg at ff_hot and got a
       31 fF cap_cmim on pcas (doc/notes/top-booster-margin-drawn.rst).
     - Loop and booster rows on the extracted core at every corner; the locked loop_ugf row in
       signoff/core.toml.
   * - R12
     - ss_cold, a 12.4 MHz tone of 200 mV peak: the input network's resistance (S_in with S_bp) runs
       from 744 ohm at 0.35 V to 1114 ohm at 0.6 V, so the tracking time constant moves by about
       0.4 ns with the input and the samples carry its distortion.
     - moderate
     - None in this cut. The stretch row sndr stays unmet at the slow corners and is listed in
       signoff/pending. A wider S_in loads out in hold and costs the loop UGF at ss_hot; the
       specification's later work, a bootstrapped sampling switch, removes the term.
     - The model's sndr figure at every corner; ``make spectra`` (doc/records/spectra.txt) and
       ``make model-sine``, which compares the model with the transistors on 64 samples of a 12.1 MHz
       tone (doc/records/model_sine.txt).
