# Gibrot

PYTHON ?= python3
CONFIG = signoff/gibrot.toml

.PHONY: typical test pytest signoff decks

# Calibrate and evaluate the sixteen states at 80 GHz, typical corner
typical:
	signoff sim $(CONFIG) shifter --corner tt

# Known-answer tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Rewrite the generated bench decks
decks:
	$(PYTHON) -m gibrot.decks
