PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/lane.toml

.PHONY: check build test signoff pending lane

check: build test signoff pending

build:
	$(PYTHON) channel/fit.py --check

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

lane:
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt
