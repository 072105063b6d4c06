# Gibrot

PYTHON ?= python3
CONFIG = signoff/gibrot.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN = vga_pair interp
CROSSED = corners/crossed.toml
CROSSED_CORNERS = slow_cold_high fast_hot_low rc_slow_hbt_fast rc_fast_hbt_slow
BLOCK_BENCHES = hybrid buffer vga interp bias bitdrv
RECORDS = records/model.toml
MODEL_CORNERS = tt slow_hot fast_cold slow_cold
MODEL_SAMPLES = 8
MADE_BY = at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes') on $$(date -u +%F)

# Collector current of peak fT of one npn13G2 with the slow HBT models, outside CI
ft-density:
	cd $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models && ngspice -b $(CURDIR)/benches/ft_density.sp

.PHONY: ft-density typical test decks check-decks cases check-cases decoder flow pytest signoff packages crossed layout pictures plots model-band model-mismatch model-compression state-noise

# Install the pinned Python packages, a quick no-op when they are there
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Draw the core: build/layout/CELL.gds from layout/CELL.tcl
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/devices.tcl layout/pcell.py layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# Pictures of the drawn blocks for the documents
pictures: layout
	for cell in $(DRAWN); do \
		klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/png.py || exit 1; \
	done

# Datasheet plots: one shifter run at each corner, recorded in build/plots
plots: packages layout
	signoff extract signoff/vga_pair.toml vga_pair
	# The run exits non-zero while a row is missed, and the plots need only its records.
	signoff sim $(CONFIG) shifter --corner tt,slow_hot,fast_cold,slow_cold --samples 0 -j 4 --out build/plots || true
	$(PYTHON) -m gibrot.plots build/plots doc

# Calibrate and evaluate the sixteen states at 80 GHz, typical corner
typical: packages layout
	signoff sim $(CONFIG) shifter --corner tt --samples 0

# Generated decks, known-answer tests, then the whole sign-off
test: packages
	$(MAKE) layout check-decks check-cases pytest signoff

# Rewrite the decoder's test cases in tests/cases
cases:
	$(PYTHON) -m gibrot.cases

# Fail when the committed cases differ from what the generator writes now
check-cases: cases
	git diff --exit-code -- tests/cases

# Decoder testbench and reset test in Icarus
decoder:
	sh benches/decoder.sh

# Decoder through the stock OpenROAD flow in build/flow, with its slack and violations
flow:
	$(PYTHON) -m gibrot.flow

# Rewrite the generated bench decks
decks:
	$(PYTHON) -m gibrot.decks

# Fail when the committed decks differ from what the generator writes now
check-decks: decks
	git diff --exit-code -- benches

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each whole, then the pending list
# The interpolator's configuration reads the VGA pair's extracted netlist.
signoff: layout
	signoff extract signoff/vga_pair.toml vga_pair
	@failed=""; \
	for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	echo "signoff: pending items (signoff/pending)"; \
	cat signoff/pending || exit 1; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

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

# Model sweep of the sixteen states over 76 to 84 GHz in 0.25 GHz steps at
# every corner, calibrated on the model at 27 C and 1.8 V. Outside CI; the
# result, failed corners included, goes to doc/model_band.md.
model-band: packages layout
	@mkdir -p build/records
	@{ echo "# Model sweep over the band"; echo; \
	  echo "Made by make model-band $(MADE_BY). Every figure comes from the model, built from block runs with vga_pair and interp from their extracted layouts."; } > build/records/model_band.md
	@failed=""; \
	for corner in $(MODEL_CORNERS); do \
		echo "model-band: $$corner"; \
		echo >> build/records/model_band.md; echo "## $$corner" >> build/records/model_band.md; echo >> build/records/model_band.md; \
		if signoff sim $(RECORDS) model_band --corner $$corner --out build/records/band_$$corner; then \
			cat build/records/band_$$corner/spec/model_band/$$corner/band.txt >> build/records/model_band.md; \
		else \
			echo "The model run failed at this corner." >> build/records/model_band.md; failed="$$failed $$corner"; \
		fi; \
	done; \
	cp build/records/model_band.md doc/model_band.md; \
	if [ -n "$$failed" ]; then echo "model-band: failed corners:$$failed"; exit 1; fi

# Noise figure at 80 GHz of every state at every corner, each part calibrated
# as the shifter bench does. Outside CI; the result, failed corners included,
# goes to doc/state_noise.md.
state-noise: packages layout
	@mkdir -p build/records
	@failed=""; \
	for corner in $(MODEL_CORNERS); do \
		echo "state-noise: $$corner"; \
		rm -rf build/records/state_noise_$$corner; \
		signoff sim $(RECORDS) state_noise --corner $$corner --out build/records/state_noise_$$corner || failed="$$failed --failed $$corner"; \
	done; \
	$(PYTHON) -m gibrot.state_noise --output doc/state_noise.md $$failed \
		--note "Made by make state-noise $(MADE_BY). vga_pair and interp are simulated from their extracted layouts." \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=build/records/state_noise_$(corner)/spec/state_noise/$(corner)/command.log)

# Calibrated phase error of 1000 parts drawn from the spread of the model over
# the fixed-seed mismatch samples at tt. Outside CI; the result goes to
# doc/model_mismatch.md, which says how many samples failed to run.
model-mismatch: packages layout
	@mkdir -p build/records
	-signoff sim $(RECORDS) model_parts --corner tt --samples $(MODEL_SAMPLES) -j 2 --out build/records/parts
	$(PYTHON) -m gibrot.model mismatch --output doc/model_mismatch.md --expected $(MODEL_SAMPLES) \
		--note "Made by make model-mismatch $(MADE_BY). The samples' models come from block runs with vga_pair and interp from their extracted layouts." \
		$$(ls build/records/parts/spec/model_parts/tt_sample_*/model_parameters.npz)

# Input 1 dB compression of the sixteen states at tt, from the model and two
# stepped-tone runs, beside the transistor compression bench. Outside CI; the
# result, failed runs included, goes to doc/model_compression.md.
model-compression: packages layout
	@mkdir -p build/records
	rm -rf build/records/compression build/records/compression_bench
	-signoff sim $(RECORDS) model_compression --corner tt --out build/records/compression
	-signoff sim $(CONFIG) compression --corner tt --out build/records/compression_bench
	$(PYTHON) -m gibrot.linearity record --output doc/model_compression.md \
		--model build/records/compression/spec/model_compression/tt/compression.txt \
		--bench build/records/compression_bench/spec/compression/tt/post.log \
		--note "Made by make model-compression $(MADE_BY). The model's parameters come from block runs with vga_pair and interp from their extracted layouts."
