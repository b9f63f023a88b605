PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hawserclock.toml

.PHONY: setup test lane driver channel signoff plots

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

driver: setup
	for corner in tt ss_hot ss_cold ff_cold; do $(SIGNOFF) sim $(CONFIG) driver --corner $$corner || exit 1; done

channel: setup
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

signoff: setup
	$(SIGNOFF) run $(CONFIG)
