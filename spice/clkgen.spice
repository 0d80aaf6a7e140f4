* clkgen

.subckt clkgen clk p1 p1b p1a p1ab p2 p2b vdd vss

* clock buffer
xbuffer1_n clock_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ about 2 fF on the 100 ohm clock line
xbuffer1_p clock_n clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ twice the nmos for a centred threshold
xbuffer2_n clock clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u  $ drives two gates and the delay line
xbuffer2_p clock clock_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ twice the nmos

* late clock for the p1 request
* the and of the clock and its delayed copy rises late and falls early, so only the sampling edge
* of p1 is held back for the p1a advance and the p2-to-p1 gap stays set by the feedback
xdelay1_n delay1 clock vss vss sg13_lv_nmos w=0.3u l=0.65u  $ long and narrow; 0.65 um keeps 170 ps of advance at ff_cold under S_bp's 40 um
xdelay1_p delay1 clock vdd vdd sg13_lv_pmos w=0.6u l=0.65u  $ twice the nmos
xdelay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.65u  $ as the first stage
xdelay2_p delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.65u  $ as the first stage
xlate_na late_n clock late_stack vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum-size logic
xlate_nb late_stack delay2 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum-size logic
xlate_pa late_n clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ parallel pair, nand rise not critical
xlate_pb late_n delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ parallel pair
xlate_n late late_n vss vss sg13_lv_nmos w=0.5u l=0.13u  $ drives one nor input
xlate_p late late_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ twice the nmos

* non-overlap requests
* the requests take p1 and p2 from the loaded outputs, so each gap holds at the switch gates;
* the clock forces one side in either state, so the loop holds no undefined start-up state
xtrack_na track late vss vss sg13_lv_nmos w=0.5u l=0.2u  $ l 0.2 um slows the nor
xtrack_nb track p2 vss vss sg13_lv_nmos w=0.5u l=0.2u  $ as above
xtrack_pa track_stack late vdd vdd sg13_lv_pmos w=1.3u l=0.2u  $ series pair; sets the p2-to-p1 gap, 220 ps at ff_cold
xtrack_pb track p2 track_stack vdd sg13_lv_pmos w=1.3u l=0.2u  $ series pair
xhold_na hold clock_n vss vss sg13_lv_nmos w=0.5u l=0.2u  $ as the track nor
xhold_nb hold p1 vss vss sg13_lv_nmos w=0.5u l=0.2u  $ as above
xhold_pa hold_stack clock_n vdd vdd sg13_lv_pmos w=1.2u l=0.2u  $ series pair; weaker than the track nor for the gate fall
xhold_pb hold p1 hold_stack vdd sg13_lv_pmos w=1.2u l=0.2u  $ series pair

* p1a request
* p1a falls straight from the clock, ahead of the late clock, and rises only after p1 is up
xadvance_na advance_n clock_n advance_stack vss sg13_lv_nmos w=1.9u l=0.13u  $ series pair; p2-to-p1a gap under 0.8 ns at ss under S_bp's 40 um
xadvance_nb advance_stack p1 vss vss sg13_lv_nmos w=1.9u l=0.13u  $ as above
xadvance_pa advance_n clock_n vdd vdd sg13_lv_pmos w=0.7u l=0.13u  $ sets the sampling edge; one stage from the clock
xadvance_pb advance_n p1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u  $ parallel pair

* p1 split
* the always-on pass gate stands in for the inverter of the other branch, so both branches have equal depth
xp1_pass_n p1_true0 vdd track vss sg13_lv_nmos w=1.4u l=0.13u  $ delay matched to the split inverter
xp1_pass_p p1_true0 vss track vdd sg13_lv_pmos w=1.4u l=0.13u  $ equal to the nmos
xp1_split_n p1_comp0 track vss vss sg13_lv_nmos w=0.42u l=0.13u  $ trimmed against the pass gate
xp1_split_p p1_comp0 track vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ as above

* p1 drivers
xp1_true1_n p1_true1 p1_true0 vss vss sg13_lv_nmos w=0.8u l=0.13u  $ fan-out near 3 into the output stage
xp1_true1_p p1_true1 p1_true0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u  $ 2.5 times the nmos
xp1_comp1_n p1_comp1 p1_comp0 vss vss sg13_lv_nmos w=0.8u l=0.13u  $ equal to the true branch
xp1_comp1_p p1_comp1 p1_comp0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u  $ equal to the true branch
xp1_lock1_n p1_comp1 p1_true1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ weak cross-coupled pair aligns the branches
xp1_lock1_p p1_comp1 p1_true1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as above
xp1_lock2_n p1_true1 p1_comp1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as above
xp1_lock2_p p1_true1 p1_comp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as above
xp1_out_n p1 p1_true1 vss vss sg13_lv_nmos w=0.8u l=0.13u  $ about 10 fF of bootstrap gates and nor inputs
xp1_out_p p1 p1_true1 vdd vdd sg13_lv_pmos w=2.1u l=0.13u  $ ratio trimmed for equal crossings at both edges
xp1b_out_n p1b p1_comp1 vss vss sg13_lv_nmos w=1.2u l=0.13u  $ 1.5 x p1 for the gate pull-down's 6 um
xp1b_out_p p1b p1_comp1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u  $ as the nmos

* p2 split
xp2_pass_n p2_true0 vdd hold vss sg13_lv_nmos w=1.4u l=0.13u  $ as the p1 split
xp2_pass_p p2_true0 vss hold vdd sg13_lv_pmos w=1.4u l=0.13u  $ as the p1 split
xp2_split_n p2_comp0 hold vss vss sg13_lv_nmos w=0.42u l=0.13u  $ as the p1 split
xp2_split_p p2_comp0 hold vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ as the p1 split

* p2 drivers
xp2_true1_n p2_true1 p2_true0 vss vss sg13_lv_nmos w=0.7u l=0.13u  $ fan-out near 3 into the output stage
xp2_true1_p p2_true1 p2_true0 vdd vdd sg13_lv_pmos w=1.7u l=0.13u  $ 2.5 times the nmos
xp2_comp1_n p2_comp1 p2_comp0 vss vss sg13_lv_nmos w=0.7u l=0.13u  $ equal to the true branch
xp2_comp1_p p2_comp1 p2_comp0 vdd vdd sg13_lv_pmos w=1.7u l=0.13u  $ equal to the true branch
xp2_lock1_n p2_comp1 p2_true1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ weak cross-coupled pair aligns the branches
xp2_lock1_p p2_comp1 p2_true1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as above
xp2_lock2_n p2_true1 p2_comp1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as above
xp2_lock2_p p2_true1 p2_comp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as above
xp2_out_n p2 p2_true1 vss vss sg13_lv_nmos w=4.2u l=0.13u  $ 1.5 x for S_fb's 30 um; falls ahead of p2b, since S_fb's nmos loads p2 most at low held values
xp2_out_p p2 p2_true1 vdd vdd sg13_lv_pmos w=9.0u l=0.13u  $ ratio trimmed for equal crossings at both edges
xp2b_out_n p2b p2_comp1 vss vss sg13_lv_nmos w=1.7u l=0.13u  $ trimmed against p2's rise
xp2b_out_p p2b p2_comp1 vdd vdd sg13_lv_pmos w=7.8u l=0.13u  $ trimmed for the p2 fall skew

* p1a split
xp1a_pass_n p1a_true0 vdd advance_n vss sg13_lv_nmos w=1.4u l=0.13u  $ as the p1 split
xp1a_pass_p p1a_true0 vss advance_n vdd sg13_lv_pmos w=1.4u l=0.13u  $ as the p1 split
xp1a_split_n p1a_comp0 advance_n vss vss sg13_lv_nmos w=0.5u l=0.13u  $ wider than in p1, trimmed against the pass gate
xp1a_split_p p1a_comp0 advance_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above

* p1a drivers
xp1a_lock1_n p1a_comp0 p1a_true0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ weak cross-coupled pair aligns the branches
xp1a_lock1_p p1a_comp0 p1a_true0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as above
xp1a_lock2_n p1a_true0 p1a_comp0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as above
xp1a_lock2_p p1a_true0 p1a_comp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as above
xp1a_out_n p1a p1a_true0 vss vss sg13_lv_nmos w=1.05u l=0.13u  $ S_bp's 40 um nmos
xp1a_out_p p1a p1a_true0 vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ ratio trimmed for equal crossings at both edges
xp1ab_out_n p1ab p1a_comp0 vss vss sg13_lv_nmos w=2.25u l=0.13u  $ S_bp's pmos and the bootstrap's 6 um bottom-plate switch
xp1ab_out_p p1ab p1a_comp0 vdd vdd sg13_lv_pmos w=3.15u l=0.13u  $ as the nmos

.ends clkgen
