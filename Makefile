# Gibrot

PYTHON ?= python3
CONFIG = signoff/gibrot.toml
CROSSED = corners/crossed.toml
CROSSED_CORNERS = slow_cold_high fast_hot_low rc_slow_hbt_fast rc_fast_hbt_slow
BLOCK_BENCHES = hybrid buffer vga interp bias bitdrv

.PHONY: typical test decks check-decks pytest signoff packages crossed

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

# Block benches at the crossed corners, one bench and one corner at a time.
# CI runs only the configurations in signoff/, so these stay out of it.
crossed: packages
	@failed=""; \
	for corner in $(CROSSED_CORNERS); do \
		for bench in $(BLOCK_BENCHES); do \
			echo "crossed: $$bench at $$corner"; \
			signoff sim $(CROSSED) $$bench --corner $$corner || failed="$$failed $$bench/$$corner"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed: failed runs:$$failed"; exit 1; fi
