# ----------------------------------------------------------------------------
# Makefile - build, simulate and test GWABS
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DEPS    := build/deps.stamp
comma   := ,
space   := $(subst ,, )

# Yosys's abc hangs on a long TMPDIR
export TMPDIR := /tmp

.PHONY: all deps layout sim logic flow test pytest signoff crossings records plots bipolar clean

all: $(DEPS) build/rtl/sequencer.spice build/benches/hv_saves.spice layout

# ----------------------------------------------------------------------------
# Pinned Python packages
# ----------------------------------------------------------------------------
# Installed once per build folder, so that make and make sim run on a fresh
# Python as make test does
$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Sequencer netlist
# ----------------------------------------------------------------------------
build/rtl/sequencer.v: rtl/sequencer.sv tools/synth.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c tools/synth.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.v tools/sequencer_spice.py
	$(PYTHON) tools/sequencer_spice.py $< > $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------
DRAWN := pump_core comparator divider level_shifter discharge

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/shapes.py $(DEPS)
	$(PYTHON) layout/$*.py

# Pictures for the docs, not part of CI
BLOCKS := divider comparator level_shifter discharge

doc/pump_core_layout.png: build/gds/pump_core.gds layout/plot.py
	klayout -zz -rd input=$< -rd output=$@ -r layout/plot.py

doc/blocks_layout.png: $(BLOCKS:%=build/gds/%.gds) layout/plot.py
	klayout -zz -rd input=$(subst $(space),$(comma),$(BLOCKS:%=build/gds/%.gds)) \
	    -rd output=$@ -rd size=900x700 -r layout/plot.py

# The netlists that signoff extracts from the drawn blocks and simulates in
# their place. Their node names are the ones the supply bench must save.
build/extracted/%.spice: build/gds/%.gds ip/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*

build/extracted/pump_core.spice: ip/pump_stage.spice

# ----------------------------------------------------------------------------
# Save list of every 5 V device terminal, for the stress figure
# ----------------------------------------------------------------------------
# The save list walks the netlists extracted from every drawn block
build/benches/hv_saves.spice: $(wildcard ip/*.spice) benches/supply.sp build/rtl/sequencer.spice gwabs/measure.py $(DRAWN:%=build/extracted/%.spice)
	mkdir -p build/benches
	grep -v hv_saves benches/supply.sp > build/benches/supply_top.sp
	$(PYTHON) -m gwabs.measure saves build/benches/supply_top.sp \
	    $(DRAWN:%=--drawn build/extracted/%.spice) > $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
sim: all
	$(SIGNOFF) sim signoff/gwabs.toml supply --corner tt

# Sequencer bench and reset test in Icarus, on the RTL and the netlist
logic: build/rtl/sequencer.v
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# Sequencer through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) benches/flow.py

# pinned Python packages, so that a fresh machine can run the tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

# Simulations at once. Six keep the ten supply runs of signoff/gwabs.toml in
# two waves with less memory contention than eight (doc/notes/supply_run_time.md).
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

signoff: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS); done

test: deps
	$(MAKE) all
	$(MAKE) pytest
	$(MAKE) signoff

# Datasheet curves from a finished signoff run, outside CI. RUNS names the
# supply, trip and model runs (the model bench at ss_cold and ff_cold).
RUNS       ?= build/signoff/gwabs
MODEL_RUNS ?= $(RUNS)
plots: doc/pump_core_layout.png doc/blocks_layout.png
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r doc/requirements.txt
	$(PYTHON) tools/plots.py --runs $(RUNS) --model-runs $(MODEL_RUNS) \
	    --records doc/records/load_regulation.csv --out doc

# Model records over load, supply and mismatch, and the whole supply under
# mismatch, outside CI (tables in doc/records/, written even when a record
# row misses)
records: all
	$(SIGNOFF) run signoff/records/gwabs_records.toml; status=$$?; \
	$(PYTHON) -m gwabs.records --runs build/signoff/gwabs_records --out doc/records \
	    --source "make records, $$(date -u +%F)" || status=1; \
	$(SIGNOFF) run signoff/records/gwabs_supply_mismatch.toml || status=1; \
	$(PYTHON) -m gwabs.records --supply build/signoff/gwabs_supply_mismatch --out doc/records \
	    --source "make records, $$(date -u +%F)" || status=1; \
	exit $$status

# Block benches at the crossings of the ranges, outside CI (results in
# doc/notes/crossings.md)
crossings: all
	$(SIGNOFF) run signoff/crossings/gwabs_crossings.toml

# Supply at ss_cold and ss_hot on the extracted core as it is and with the
# pump core's kit bipolars in both forms, then three mismatch samples at
# ss_cold in the form whose rise was the longer there, outside CI (results in
# doc/notes/bipolar.md). Each corner runs its three supplies at once.
BIPOLAR := signoff/bipolar/gwabs_bipolar.toml
bipolar: all
	$(SIGNOFF) sim $(BIPOLAR) supply --corner ss_cold,ss_hot -j 1 --out build/bipolar/supply; \
	status=$$?; \
	form=$$($(PYTHON) benches/bipolar.py slower \
	    --log build/bipolar/supply/spec/supply/ss_cold/command.log) || exit 1; \
	echo "bipolar: mismatch samples in the form $$form"; \
	$(SIGNOFF) sim $(BIPOLAR) mismatch --corner ss_cold --samples 3 -j 3 -D form=$$form \
	    --out build/bipolar/mismatch || status=1; \
	exit $$status

clean:
	rm -rf build
