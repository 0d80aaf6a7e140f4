Design review
=============

The plan was reviewed by reading, before any design work, by reviewers who had no part in it. A second
reading later added R1 and R2. Each finding was checked against the plan and the plan was changed. No
limit of the specification was eased.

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
       0.6 V samples of the step bench. The run at the specification's crossings is pending.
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
       row at ss_hot.
   * - DR4
     - Typical noise: the folding sources and the mirror add to the input pair's noise (noise factor
       about 3.7), about 230 uVrms against the 150 uVrms stretch limit.
     - moderate
     - The budget carries the noise factor. The stretch row is expected to stay unmet.
     - The noise bench, which is not built yet (listed in signoff/pending).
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
     - The model is not built yet. The rule stands in its pending row.
