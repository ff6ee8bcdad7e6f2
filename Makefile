PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup main test pytest signoff pending

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

main:
	signoff sim signoff/nosvdba.toml bandpass --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test:
	@status=0; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
