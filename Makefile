PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup main test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

main:
	signoff sim signoff/nosvdba.toml bandpass --corner tt --samples 0

# The open items are printed whatever the verdict, and any failure fails the target.
test:
	@status=0; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
