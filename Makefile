PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending headroom plots clean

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

headroom:
	$(PYTHON) scripts/headroom.py

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
