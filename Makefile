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
	@for corner in ss_cold ss_hot; do for level in 0.35 0.75; do \
		signoff sim signoff/karsett.toml headroom --corner $$corner --at vout=$$level | grep '^headroom'; \
	done; done | tee doc/records/headroom.txt

smallstep:
	@mkdir -p doc/records
	@for level in 0.35 0.55 0.75; do \
		signoff sim signoff/karsett.toml smallstep --corner tt --at vheld=$$level | grep '^smallstep'; \
		signoff sim signoff/karsett.toml loop --corner tt --at vheld=$$level | grep '^loop'; \
	done | tee doc/records/smallstep.txt

clean:
	rm -rf build spec
