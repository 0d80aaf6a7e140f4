Design review
=============

The plan was reviewed by reading, before any design work, by reviewers who had no part in it. A second
reading later added R1 and R2. Gain boosting of the OTA's output cascodes changed the architecture, and
that change was reviewed by a reviewer who had no part in it, with schematic simulations (R3 to R7). The
runs at the crossings of the specification's ranges, the mismatch runs at the slow corners and the drawn
core added R8 to R11, and the real-number model R12. The bootstrapped input switch, the model with its
whole noise and the review of the model's landing added R13 to R26. The bootstrapped switch, as built,
was then reviewed by a reviewer who had no part in it, with simulations of the extracted core (R27 to
R29). That review did not cover mismatch, power-down, a clock stopped low, latch-up or a layout of the
switch. Each finding was checked against the plan, and a fix or the reason for none is given. No limit
of the specification was eased.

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
     - The budget carries the noise factor. The kit's PMOS carries 1.8 times an NMOS's thermal noise
       per gm at any length, so the folding sources were not lengthened. The input pair was given
       2.3 times the current at 0.2 um and the output 2.1 pF more load, the top booster was
       rebalanced and vcm is decoupled at the OTA (doc/noise.rst). The stretch row stays unmet: the
       topology's floor at the supply row is about 165 uVrms at ff_hot.
     - The noise bench (``make noise``, doc/records/noise.txt): 144 to 184 uVrms on the extracted
       core, against 292 to 369 uVrms before, with the row output_noise unmet and listed in
       signoff/pending. Device noise (``make device-noise``), the levers and three attempts with
       every row (``make noise-attempts``, doc/records/noise_levers.txt and noise_attempts.txt).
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
     - The noise budget carries the booster terms. The stretch row stays unmet. With the larger
       input pair the top booster gave a quarter of the hold noise power, so its pair now runs at
       27 uA a side against 41 uA in its folding sources (doc/noise.rst, lever d).
     - The noise bench's track part reads the charge frozen on X, referred to out, with both
       boosters' devices counted (the top booster's folding sources give 3.4 % each at tt).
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
     - None needed. X spends 0.3 to 1.0 ns above the supply over a whole step run (bootstrapped S_in),
       and the current out of X at that level (under 2 nA at the slow corners, under 26 nA at ff, 1.08 V,
       85 C, where X rises 9 mV above the supply) takes at most about 9 aC, 9 uV of held value.
     - ``make junctions`` (doc/records/junctions.txt); x_peak_v and x_above_vdd_ns of the step bench
       at every corner.
   * - R9
     - Hold with a 0.75 V sample while vin falls to 0.35 V (the step bench's second stretched hold):
       plate A forward-biases S_in's PMOS well by 0.4 V.
     - minor
     - None needed. The well drew 11 nA at ff, 1.08 V, 85 C from plate A, which S_fb ties to out, so
       the OTA supplied it. The bootstrapped S_in has no PMOS, and its open NMOS leaks 4.4 nA there; the
       held value moves by 1.7 uV or less over the hold (extracted core).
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
       signoff/pending. A wider S_in loads out in hold and costs the loop UGF at ss_hot. The
       bootstrapped switch of R13 removes the term, and the row is now set by the noise (R18).
     - The model's sndr figure at every corner; ``make spectra`` (doc/records/spectra.txt) and
       ``make model-sine``, which compares the model with the transistors on 64 samples of a 12.1 MHz
       tone (doc/records/model_sine.txt).
   * - R13
     - ss_cold, a 12.4 MHz tone of 200 mV peak: the transmission-gate S_in runs from 92 to 453 ohm
       over 0.3 to 0.8 V, so the input network moves from 722 to 1114 ohm and the transistors give
       40.5 dB of SNDR (51.9 dB at ss_hot, 59.7 dB at tt).
     - serious
     - S_in is a bootstrapped 40 um NMOS (spice/bootstrap.spice) whose gate a 1.35 pF cap_cmim holds
       91 to 93 % of vdd above vin in track: 24.0 to 30.4 ohm at ss_cold. The transistors give 77.7 dB
       or more at every corner (69.8 dB before the noise work).
     - Own row nyquist_sndr (bench/nyquist.sp, 64 held samples, noiseless) at every corner;
       ``make switch-ron`` and ``make switch-sndr`` (doc/records/switch_ron.txt, switch_sndr.txt).
   * - R14
     - ff_hot, first cuts of the bootstrap: the top plate at vin plus vdd over a grounded gate put
       1.64 to 1.69 V across xtop, xcharge and a p1-gated gate pull-up, and a bottom plate released
       on p1b fell to -0.41 V at turn-on and put 1.49 V on xstart (doc/notes/bootstrap-first-cut.rst).
     - serious
     - The bottom plate takes p1ab and stays grounded until p1a rises, p1a's early fall returns the top
       plate to vdd before the gate is pulled down, the pull-down has a cascode on vdd, and the two
       offending devices were dropped. The largest terminal voltage is 1.48 V at ff_hot, and 1.53 V with
       the input at a rail.
     - Own row bootstrap_stress (every device and terminal pair of the bootstrap over the near-Nyquist
       run) at every corner; ``make overrange`` (doc/records/overrange.txt).
   * - R15
     - Power-up with the clock low, input 0.45 V: the boost capacitor is charged only in hold, so in the
       first track its gate stays near 0.5 V, S_in stays open, and the first held value is 319 mV off at
       ss_cold (startup bench).
     - serious
     - A start-up sense pair grounds the bottom plate while the gate is low in track, so the capacitor
       takes a partial charge (doc/notes/bootstrap-start-up.rst). The startup row is met (1.21 mV at
       worst, ff_hot). With inputs of 0.70 to 0.75 V at ss_cold the first value is up to 54.7 mV off, so the datasheet
       asks for one hold before the first valid sample, and the case is listed in signoff/pending.
     - The startup row at every corner; ``make overrange``, which also runs the startup bench at
       0.70 to 0.75 V.
   * - R16
     - Loop bench at ss_cold, 0.75 V: an operating point leaves the boost capacitor uncharged, so S_in is
       open in the static track phase and the track margin reads 59.5 deg on a lighter load.
     - moderate
     - The loop and noise benches hold the capacitor at vdd through a bench-only 1 TH path, as they give
       X its DC path in hold (doc/notes/boost-capacitor-dc.rst). That is 7 to 9 % above the boost in
       track, so S_in reads slightly low in those benches and in the model's input-network table.
     - track_phase_margin at every corner; ``make crossings``.
   * - R17
     - The plan's clock budgets at the crossings, with the transmission gate's load: p2/p2b fall skew
       -30.5 ps at ff, 1.08 V, 85 C against 30 ps; p2 to p1a gap 0.89 ns at ss_cold against 0.8 ns; p1
       to p2 gap 205 ps at ff, 1.32 V, -40 C against a 200 ps floor. The lighter bootstrap load moved
       them further.
     - moderate
     - The clock generator was retrimmed (doc/notes/clkgen-bootstrap-load.rst): -14.8 ps, 0.774 ns and
       261 ps. The switch's gate falls 215 ps or more before p2 rises, which is now the real
       non-overlap, and the p1a advance is 181 ps or more.
     - The step bench's gaps and skews (gap_gate_p2_ns among them) at every corner; ``make crossings``.
   * - R18
     - The model's samples carried only kT/C (55 to 76 uVrms) while the noise estimate is 292 to
       369 uVrms, so the model's SNDR budgeted the front end about 14 dB too quiet.
     - serious
     - The model adds the rest of the estimate (the OTA in hold and track and the other switches) as a
       second seeded term, both terms from the model bench's own .noise runs at the corner. The model
       gave 51.7 to 53.7 dB near Nyquist, and 57.8 to 59.9 dB since the noise work (doc/noise.rst).
     - The stretch row sndr at the slow corners; ``make spectra`` (doc/records/spectra.txt).
   * - R19
     - Model against the transistors on 64 samples of a 12.1 MHz tone: 1.11 to 1.64 mV of raw difference,
       hidden by a fitted delay, because the model sampled at p1a's vdd/2 crossing.
     - moderate
     - The sampling instant comes from input ramps on the transistors, where S_bp stops taking charge,
       67 to 86 ps before p1a crosses vdd/2 (doc/notes/model-sampling-instant.rst). The raw difference is
       0.33 mV or less.
     - Own row model_agreement_sine (no fitted delay) at every corner.
   * - R20
     - The model's residual offset was taken at vin = vcm = 0.75 V, a level that model_agreement compares,
       so the row partly checked its own calibration.
     - minor
     - The offset is taken at 0.45 V, which the step bench never holds.
     - model_agreement at every corner.
   * - R21
     - Input at a rail, ss_hot: the transistors' out stops at 0.054 and 1.006 V, the model's at vss and
       vdd.
     - minor
     - The model bench takes the limits from held values with vin at vss and at vdd at the corner, and
       the model clamps out there (doc/notes/model-output-limits.rst).
     - out_low_v and out_high_v of the model bench at every corner; tests/test_karsett_model.py.
   * - R22
     - tt: the model's beta is 0.943 and the noise bench's 1/(noise gain) 0.962.
     - minor
     - None needed. The OTA's inverting input loads X with 43 fF in the loop and 22 fF when vcm drives
       both inputs (doc/notes/model-feedback-factors.rst). The model takes kT/C with the noise gain and
       uses beta only in the gain error, where the difference is about 1 uV. With the lower-noise OTA
       the two agree within 0.3 % (0.887 and 0.885 at tt).
     - beta and noise_beta of the model bench at every corner.
   * - R23
     - The ADC connects its 0.5 pF, charged to 0 V or to the supply, with no stated window: before S_bp
       opens its charge reaches X and corrupts the sample.
     - moderate
     - The datasheet gives the window in clk terms: connect at least 1.7 ns after clk rises, release
       from 0.35 ns before clk falls up to its fall. No hold-valid output was added, since the ADC has
       clk and a buffered p2 would load the non-overlap.
     - ``make load-timing`` (doc/records/load_timing.txt): connected at 1.7 ns, out settles within
       0.017 mV at ss_cold and ff_hot.
   * - R24
     - The benches' 1 kohm vcm source is noiseless, and its noise adds about 100 uVrms at out.
     - moderate
     - The noise record counts it apart (98 to 111 uVrms at 1 kohm), and the datasheet asks for a vcm
       source of 320 ohm or less, where it equals kT/C.
     - ``make noise`` (doc/records/noise.txt, vcm_source_uvrms and vcm_ktc_ohm).
   * - R25
     - doc/records/README.rst said that xm30 (-21 mV at ss_hot, 0.75 V) stood in signoff/pending, which
       it did not, and the crossings record's header said extracted core while its rows say "on the
       schematic".
     - minor
     - signoff/pending lists xm30 beside M6, and the header says which blocks are extracted.
     - signoff/pending; doc/records/crossings.txt.
   * - R26
     - The plan's budget of an S_in resistance flat within 10 % over 0.3 to 0.8 V at ss_cold: the body
       effect gives 18 % even with an ideal boost, and the bootstrap 27 %.
     - minor
     - The switch is sized to what the budget stands for, a tracking delay that moves by under 10 ps
       (6.4 ps). The budget stays listed in signoff/pending.
     - ``make switch-ron``; nyquist_sndr at every corner.
   * - R27
     - Input at the supply at ss, 1.32 V, -40 C: in every track xoff_cascode's Vds reaches 1.67 V for
       about 1 ns (1.62 V at ss, 1.32 V, 27 C and 1.61 V at tt, 1.32 V, -40 C), because off_mid charges
       through the cascode in subthreshold while the gate is already at 2.51 V. No signoff corner has
       ss or tt at 1.32 V, and the overrange record runs ss_cold and ff_hot only.
     - moderate
     - None in this cut, and listed in signoff/pending. Within the rated input range the largest
       terminal voltage is 1.48 V. The datasheet states the case. A p1-gated precharge of off_mid from
       vdd (about 1.59 V left) or a thick-oxide cascode are the candidates.
     - ``make overrange``, which runs the overrange bench at ss_cold with the supply at 1.32 V too.
   * - R28
     - The stress figure reads Vgs, Vgd and Vds only. xoff_cascode's drain, an n+ junction on the boosted
       gate, sees 1.95 V to vss at ff_hot in range, 1.98 V at 1.32 V and -40 C and 2.5 V with the input at
       the supply, against the kit's BVDSS of 2.0 V at VGS = VBS = 0, the only drain figure it gives.
     - moderate
     - The near-Nyquist bench prints every bootstrap device's largest |Vdb| and |Vsb| (junction_v) for
       the datasheet. No device change in this cut; listed in signoff/pending. A thick-oxide cascode
       would move the junction to a device rated for it.
     - junction_v of the nyquist bench at every corner; review runs at 1.32 V and -40 C.
   * - R29
     - Sampling edge at ff_cold, input 0.75 V: from p1ab rising until p1b pulls the gate down (about
       200 ps) xbottom grounds the bottom plate while xinput still ties it to vin, so 2.2 mA flows through
       the 100 ohm source, vin dips by 217 mV and 0.37 pC is drawn per sample (0.46 pC at ff_hot).
       S_bp opens 10 to 20 ps ahead of the dip, a margin that rests on thresholds of one edge.
     - moderate
     - None in this cut, and listed in signoff/pending. The held error stays flat within 0.06 mV over
       0.35 to 0.75 V at ff_cold, and the datasheet states the kick as a requirement on the driver.
       Grounding the bottom plate from p1b rising, and releasing it on p1ab falling, would remove it.
     - nyquist_sndr and linearity at every corner; review runs of the overrange bench at ff_cold.
   * - R30
     - ss, 1.08 V, -40 C, bcs passives: with the ADC's capacitor released, as in track, the track
       loop's margin is 58.7 deg against 60.
     - moderate
     - S_tl puts 0.5 pF on out in track only.
     - track_phase_margin_released; ``make crossings``.
   * - R31
     - Figures from before S_bp's trim; the sampling kick said to miss the held value; no
       latest connect.
     - minor
     - Rewritten from the check's run; kick effect and a failing 16 ns connect stated.
     - Startup, offset rows; load bench at 16 ns.
