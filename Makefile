PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending headroom smallstep clean

sim:
	signoff sim signoff/karsett.toml step --corner tt
	signoff sim signoff/karsett.toml linearity --corner tt

test: pytest signoff pending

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
headroom:
	@mkdir -p doc/records
	signoff sim signoff/karsett.toml headroom --corner ss_cold,ss_hot --at vout=0.35,0.75 --out build/records/headroom
	@{ echo "Vds less Vdsat in mV of each ota device and the tail, schematic, written by make headroom"; \
	for run in build/records/headroom/spec/headroom/*/; do \
		echo "== $$(basename $$run)"; grep -E '^(margin_m[0-9]+|tail_margin)_mv = ' $$run/run.log; \
	done; } > doc/records/headroom.txt

smallstep:
	@mkdir -p doc/records
	signoff sim signoff/karsett.toml smallstep loop --corner tt --at vheld=0.35,0.55,0.75 --out build/records/smallstep
	@{ echo "1 mV small step in hold against the loop bench's margin, schematic, written by make smallstep"; \
	for run in build/records/smallstep/spec/*/*/; do \
		echo "== $$(basename $$(dirname $$run)) $$(basename $$run)"; \
		cat $$run/*.log | grep -E '^(step_mv|overshoot_pct|ugf_mhz|pm_deg) = '; \
	done; } > doc/records/smallstep.txt

clean:
	rm -rf build spec
