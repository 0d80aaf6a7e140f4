PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: layout sim test pytest signoff pending headroom headroom-mismatch smallstep crossings junctions plots clean

sim:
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
	$(RECORD) "Vds less Vdsat in mV of each ota device and the tail, schematic, written by make headroom" \
		build/records/headroom --only '^(margin_m[0-9]+|tail_margin)_mv$$' > doc/records/headroom.txt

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

# a failed run stays in the record, so the simulations may fail here
crossings:
	@mkdir -p doc/records
	-signoff sim $(JOBS) records/crossings.toml loop boost --corner $(CROSSINGS) --samples 0 --at vheld=0.35,0.55,0.6,0.75 \
		--out build/records/crossings/ac 2>&1 | tee build/records/crossings-ac.log
	-signoff sim $(JOBS) records/crossings.toml step startup --corner $(CROSSINGS) --samples 0 \
		--out build/records/crossings/tran 2>&1 | tee build/records/crossings-tran.log
	{ $(RECORD) "Shortest benches at the crossings of the specification's ranges, extracted core, written by make crossings" \
		build/records/crossings/ac build/records/crossings/tran; \
	echo "== rows"; grep -h '^row ' build/records/crossings-ac.log build/records/crossings-tran.log; } \
		> doc/records/crossings.txt

# the summing node above the supply, and the input switch's well in hold
junctions:
	@mkdir -p doc/records
	signoff sim $(JOBS) records/crossings.toml step --corner ss_cold,ss_hot,ff_lowv_hot --samples 0 \
		--out build/records/junctions/step
	signoff sim $(JOBS) records/crossings.toml junction --corner ss_cold,ss_hot,ff_lowv_hot --at vx=1.1,1.15,1.2 \
		--out build/records/junctions/bias
	$(RECORD) "Summing node above the supply (step bench, extracted core) and switch junctions in hold (sampler), written by make junctions" \
		build/records/junctions/step build/records/junctions/bias \
		--only '^(x_peak_v|x_above_vdd_ns|held_2_v|settle_2_mv|line_error_mv|x_loss_na|well_in_na)$$' \
		> doc/records/junctions.txt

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
