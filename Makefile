PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/lane.toml

.PHONY: check deps build test signoff pending lane

check: deps build test signoff pending

# the two entry points install what they import, so a fresh machine needs nothing else
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build:
	$(PYTHON) channel/fit.py --check

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

lane: deps
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt
