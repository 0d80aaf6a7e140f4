PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: layout sim test pytest signoff pending spectra model-sine headroom headroom-nodes headroom-mismatch smallstep poles crossings junctions noise device-noise noise-attempts switch-ron switch-sndr load-timing input-range overrange plots clean

sim: layout
	signoff sim signoff/karsett.toml step --corner tt
	signoff sim signoff/karsett.toml linearity --corner tt

test: layout pytest signoff pending

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# records for the datasheet, not part of the check
RECORD := $(PYTHON) records/collect.py
JOBS ?=
CROSSINGS := ss_cold,ff_lowv_hot,ff_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold

headroom:
	@mkdir -p doc/records
	signoff sim signoff/karsett.toml headroom --schematic --corner ss_cold,ss_hot --samples 0 --at vout=0.35,0.75 --out build/records/headroom
	$(RECORD) "Vds less Vdsat in mV of each ota device and the tail, and the input common-mode range, schematic, written by make headroom" \
		build/records/headroom --only '^((margin_m[0-9]+|tail_margin|cm_down|cm_up)_mv|cm_(low|high)_v)$$' \
		> doc/records/headroom.txt

# the same operating points on both netlists; the extracted core keeps no device operating points,
# so node voltages are what the two can share
headroom-nodes:
	@mkdir -p doc/records
	signoff sim $(JOBS) signoff/karsett.toml nodes --schematic --corner ss_cold,ss_hot --samples 0 \
		--at vout=0.35,0.75 --out build/records/nodes/schematic
	signoff sim $(JOBS) signoff/karsett.toml nodes --corner ss_cold,ss_hot --samples 0 \
		--at vout=0.35,0.75 --out build/records/nodes/extracted
	$(PYTHON) records/nodes.py "OTA node voltages at the headroom bench's operating points, schematic and extracted core, written by make headroom-nodes" \
		build/records/nodes/schematic build/records/nodes/extracted > doc/records/headroom_nodes.txt

headroom-mismatch:
	@mkdir -p doc/records
	-signoff sim $(JOBS) records/headroom.toml headroom --schematic --out build/records/headroom_mismatch \
		2>&1 | tee build/records/headroom-mismatch.log
	{ echo "Stack margins and gain over 30 mismatch samples at the slow corners, schematic, written by make headroom-mismatch"; \
	grep -h '^row ' build/records/headroom-mismatch.log; } > doc/records/headroom_mismatch.txt

smallstep:
	@mkdir -p doc/records
	signoff sim signoff/karsett.toml smallstep loop --corner tt --at vheld=0.35,0.55,0.75 --out build/records/smallstep
	$(RECORD) "1 mV small step in hold against the loop bench's margin, extracted core, written by make smallstep" \
		build/records/smallstep --only '^(step_mv|overshoot_pct|ugf_mhz|pm_deg)$$' > doc/records/smallstep.txt

# node poles against the loop ugf; the booster doublets are the booster loops' ugf
poles:
	@mkdir -p doc/records
	signoff sim $(JOBS) signoff/karsett.toml poles --corner ss_cold,ss_hot --samples 0 --at vheld=0.35,0.55,0.75 \
		--out build/records/poles
	$(RECORD) "Non-dominant poles of the ota in hold against the loop ugf, extracted core, written by make poles" \
		build/records/poles > doc/records/poles.txt

# the model's long spectra at every corner, from parameters that the model bench takes on the
# extracted core; a failed run stays in the record
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot
SPECTRA_JOBS ?= 4

spectra:
	@mkdir -p doc/records model/params build/spectra
	-signoff sim $(JOBS) signoff/karsett.toml model --corner $(MODEL_CORNERS) --out build/spectra/runs \
		2>&1 | tee build/spectra/runs.log
	-$(PYTHON) records/spectra.py build/spectra/runs build/spectra --jobs $(SPECTRA_JOBS) > doc/records/spectra.txt
	for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
		cp build/spectra/runs/spec/model/$$corner/karsett.par model/params/$$corner.par || exit 1; done

# the model against the transistors on the step bench and on 64 samples of a near-nyquist tone,
# with the model bench's parameters
model-sine:
	@mkdir -p doc/records build/records
	-signoff sim $(JOBS) signoff/karsett.toml model --corner $(MODEL_CORNERS) --out build/records/modelsine \
		2>&1 | tee build/records/modelsine.log
	$(RECORD) "Model bench on the extracted core and the model, written by make model-sine: the model against the transistors (error_mv on the step bench, sine_error_mv on 64 samples of a 12.1 MHz tone, no fitted delay, noise off), and sndr_db on 1024 samples of the model with its whole noise (kT/C plus the OTA and switches from .noise)" \
		build/records/modelsine --only '^(error_mv|sine_[a-z_]+|sndr_db|sample_ns|p1a_fall_ns|sample_skew_ps|lag_ns|out_(low|high)_v|beta|noise_beta|ktc_uvrms|noise_rest_uvrms|noise_uvrms|offset_mv|ron_max_ohm|ugf_mhz)$$' \
		> doc/records/model_sine.txt

# a failed run stays in the record, so the simulations may fail here
crossings:
	@mkdir -p doc/records
	-signoff sim $(JOBS) records/crossings.toml loop boost --corner $(CROSSINGS) --samples 0 --at vheld=0.35,0.55,0.6,0.75 \
		--out build/records/crossings/ac 2>&1 | tee build/records/crossings-ac.log
	-signoff sim $(JOBS) records/crossings.toml step startup --corner $(CROSSINGS) --samples 0 \
		--out build/records/crossings/tran 2>&1 | tee build/records/crossings-tran.log
	{ $(RECORD) "Shortest benches at the crossings of the specification's ranges, written by make crossings: the core from its extracted layout, the sampler and clock generator from their schematics, which is why signoff labels the rows on the schematic" \
		build/records/crossings/ac build/records/crossings/tran; \
	echo "== rows"; grep -h '^row ' build/records/crossings-ac.log build/records/crossings-tran.log; } \
		> doc/records/crossings.txt

# the summing node above the supply, and the leakage through the open input switch in hold
junctions:
	@mkdir -p doc/records
	signoff sim $(JOBS) records/crossings.toml step --corner ss_cold,ss_hot,ff_lowv_hot --samples 0 \
		--out build/records/junctions/step
	signoff sim $(JOBS) records/crossings.toml junction --corner ss_cold,ss_hot,ff_lowv_hot --at vx=1.1,1.15,1.2 \
		--out build/records/junctions/bias
	$(RECORD) "Summing node above the supply (step bench, extracted core) and switch junctions in hold (sampler), written by make junctions" \
		build/records/junctions/step build/records/junctions/bias \
		--only '^(x_peak_v|x_above_vdd_ns|held_2_v|settle_2_mv|line_error_mv|x_loss_na|input_leak_na)$$' \
		> doc/records/junctions.txt

# the extracted core renumbers its devices, so the contributors are named from the schematic
NOISE_CORNERS := tt,ss_cold,ss_hot,ff_hot
NOISE_HAND_UVRMS := 134
NOISE_KTC_UVRMS := 64

noise:
	@mkdir -p doc/records
	signoff sim $(JOBS) signoff/karsett.toml noise --corner $(NOISE_CORNERS) --out build/records/noise/extracted
	signoff sim signoff/karsett.toml noise --schematic --corner tt --out build/records/noise/schematic
	{ $(RECORD) "Output noise, an estimate from .noise in hold and in track plus kT/C (bench/noise.sp), extracted core, written by make noise" \
		build/records/noise/extracted && \
	echo "total_uvrms adds in power hold_uvrms (every device in hold, at out), track_uvrms (every device in track but" && \
	echo "the channels of S_in and S_bp, at the charge frozen on X, referred to out) and ktc_uvrms (k T G/Cs, which stands" && \
	echo "for those channels; switches_uvrms is their simulated share, not added). Both spectra run from floor_mhz to" && \
	echo "10 GHz, since the hold phase subtracts the slow noise that the track phase stored on X (subtracted_uvrms)." && \
	echo "vcm_source_uvrms is the noise at out of the bench's vcm source resistor (vcm_source_ohm), in hold and in" && \
	echo "track alike, not added to total_uvrms. vcm_ktc_ohm is the source resistance at which it would equal" && \
	echo "ktc_uvrms, scaled from vcm_source_ohm in power. The adc's reference must drive vcm through less than that." && \
	$(RECORD) "== schematic at tt, which names the devices" build/records/noise/schematic \
		--only '^(total|hold|track|ktc)_uvrms$$' && \
	grep -h '^contributor' build/records/noise/schematic/spec/noise/tt/post.log && \
	echo "== plausibility" && \
	awk -v hand=$(NOISE_HAND_UVRMS) -v ktc=$(NOISE_KTC_UVRMS) '$$1 == "total_uvrms" { found = 1; \
		printf "tt total on the extracted core %s uVrms: %.2f times the hand estimate of %d uVrms (doc/noise.rst), %.1f times kT/C of 1 pF (%d uVrms)\n", \
		$$3, $$3 / hand, hand, $$3 / ktc, ktc } END { exit !found }' build/records/noise/extracted/spec/noise/tt/post.log; } \
		> doc/records/noise.txt

# each main ota device alone at its current; the sizes come from the ota subcircuit, so schematic
device-noise:
	@mkdir -p doc/records
	signoff sim $(JOBS) signoff/karsett.toml devices --schematic --corner $(NOISE_CORNERS) --samples 0 \
		--out build/records/devices
	$(RECORD) "Drain noise of each main ota device alone at its current, against 4 k T gm (gamma), with the folding source and the mirror at longer lengths and the same w/l, schematic sizes, written by make device-noise" \
		build/records/devices > doc/records/device_noise.txt

# the noise levers one at a time on the earlier design, then the three attempts, each on a copy
noise-attempts:
	@mkdir -p doc/records
	$(PYTHON) records/noise_attempts.py levers > doc/records/noise_levers.txt
	$(PYTHON) records/noise_attempts.py attempts > doc/records/noise_attempts.txt

# the bootstrapped input switch against the earlier transmission gate; the gate runs in a copy of the
# project under build/ with records/transmission_gate.patch applied, as signoff plants a fault. The gate
# misses the sndr row at the slow corners, so the runs may fail; the table needs every figure
SWITCH_CORNERS := tt,ss_cold,ss_hot,ff_hot
GATE_COPY := build/transmission_gate

switch-ron:
	@mkdir -p doc/records
	signoff sim $(JOBS) records/switches.toml ron --corner ss_cold,ff_hot --samples 0 --out build/records/ron
	$(PYTHON) records/switches.py ron "On-resistance of the bootstrapped input switch and of the earlier transmission gate, each alone in track (bench/ron.sp), schematic, written by make switch-ron" \
		build/records/ron > doc/records/switch_ron.txt

switch-sndr: layout
	@mkdir -p doc/records
	rm -rf $(GATE_COPY) build/records/switch_sndr
	mkdir -p $(GATE_COPY)/build
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C $(GATE_COPY)
	cp -r build/gds $(GATE_COPY)/build/
	cd $(GATE_COPY) && patch -p1 < records/transmission_gate.patch
	-signoff sim $(JOBS) signoff/karsett.toml nyquist --corner $(SWITCH_CORNERS) --samples 0 \
		--out build/records/switch_sndr/bootstrap
	-cd $(GATE_COPY) && signoff sim $(JOBS) signoff/karsett.toml nyquist --corner $(SWITCH_CORNERS) --samples 0 \
		--out build/nyquist
	$(PYTHON) records/switches.py sndr "Near-nyquist SNDR and SFDR of the bootstrapped input switch and of the earlier transmission gate, 64 held samples of a 12.1 MHz tone (bench/nyquist.sp), extracted core, written by make switch-sndr" \
		build/records/switch_sndr/bootstrap $(GATE_COPY)/build/nyquist > doc/records/switch_sndr.txt

# the adc's window in clk terms from the step bench's phases at every corner and crossing, and the
# adc's precharged capacitor connected at the window's start
LOAD_CORNERS := tt,ss_hot,ff_hot,$(CROSSINGS)

load-timing:
	@mkdir -p doc/records
	signoff sim $(JOBS) records/crossings.toml step --corner $(LOAD_CORNERS) --samples 0 --out build/records/load/phases
	signoff sim $(JOBS) signoff/karsett.toml load --corner ss_cold,ff_hot --samples 0 --at vheld=0.35,0.55,0.75 \
		--out build/records/load/bench
	$(PYTHON) records/load_timing.py "ADC load window from the step bench's clock phases at every corner and crossing, and the load bench at ss_cold and ff_hot, extracted core, written by make load-timing" \
		build/records/load/phases build/records/load/bench > doc/records/load_timing.txt

RANGE_CORNERS := tt,ss_cold,ss_hot,ff_hot

input-range:
	@mkdir -p doc/records
	signoff sim $(JOBS) signoff/karsett.toml inputrange --corner $(RANGE_CORNERS) --samples 0 \
		--out build/records/inputrange
	{ $(RECORD) "Widest input range around 0.55 V within 2 mV of a line and settled to 0.5 mV, staircase of 50 mV steps, extracted core, written by make input-range" \
		build/records/inputrange --only '^range_' && \
	for corner in $$(echo $(RANGE_CORNERS) | tr , ' '); do echo "== levels $$corner"; \
		grep -h '^level' build/records/inputrange/spec/inputrange/$$corner/post.log || exit 1; done; } \
		> doc/records/input_range.txt

OVERRANGE_CORNERS := ss_cold,ff_hot

# a missed startup row stays in the record
overrange:
	@mkdir -p doc/records build/records
	-signoff sim $(JOBS) signoff/karsett.toml overrange --corner $(OVERRANGE_CORNERS) --samples 0 \
		--out build/records/overrange 2>&1 | tee build/records/overrange.log
	-signoff sim $(JOBS) signoff/karsett.toml overrange --corner ss_cold --samples 0 --at vdd=1.32 \
		--out build/records/overrange_highv 2>&1 | tee -a build/records/overrange.log
	-signoff sim $(JOBS) signoff/karsett.toml startup --corner $(OVERRANGE_CORNERS) --samples 0 --at vdc=0.45,0.7,0.72,0.74,0.75 \
		--out build/records/overrange_startup 2>&1 | tee -a build/records/overrange.log
	{ $(RECORD) "Samples at 0 V and at the supply and the normal samples around them, the bootstrap's terminal voltages there (also at ss, 1.32 V, -40 C), and the first hold after power-up at inputs of 0.45 V (the startup row's) and 0.70 to 0.75 V, extracted core, written by make overrange" \
		build/records/overrange build/records/overrange_highv build/records/overrange_startup && \
	for run in $$(ls -d build/records/overrange/spec/overrange/* build/records/overrange_highv/spec/overrange/*); do \
		echo "== samples outside the range, $$(basename $$run)"; \
		grep -h -e '^sample' -e '^largest stress' $$run/post.log || exit 1; done && \
	echo "== rows" && grep -h '^row ' build/records/overrange.log; } > doc/records/overrange.txt

# datasheet curves, extracted core; the spectrum comes from the model once its samples exist
PLOTS := build/plots
SPECTRUM ?= build/spectra/tt/samples.txt

plots:
	rm -rf $(PLOTS)/loop $(PLOTS)/step $(PLOTS)/linearity
	signoff sim signoff/karsett.toml loop --corner tt,ss_cold,ss_hot --at vheld=0.35,0.55,0.75 -j 1 \
		--out $(PLOTS)/loop
	signoff sim signoff/karsett.toml step --corner tt,ss_cold,ss_hot --samples 0 -j 1 --out $(PLOTS)/step
	signoff sim signoff/karsett.toml linearity --corner tt --samples 0 -j 1 --out $(PLOTS)/linearity
	$(PYTHON) doc/plots.py --records $(PLOTS) --spectrum $(SPECTRUM) --out doc/plots

clean:
	rm -rf build spec
