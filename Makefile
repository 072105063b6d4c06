# Gibrot

PYTHON ?= python3
CONFIG = signoff/gibrot.toml

.PHONY: typical test decks check-decks pytest signoff packages

# Install the pinned Python packages, a quick no-op when they are there
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Calibrate and evaluate the sixteen states at 80 GHz, typical corner
typical: packages
	signoff sim $(CONFIG) shifter --corner tt --samples 0

# Generated decks, known-answer tests, then the whole sign-off
test: packages
	$(MAKE) check-decks pytest signoff

# Rewrite the generated bench decks
decks:
	$(PYTHON) -m gibrot.decks

# Fail when the committed decks differ from what the generator writes now
check-decks: decks
	git diff --exit-code -- benches

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
