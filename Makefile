PYTHON ?= python3
CONFIG := signoff/modest_key.toml
STIMULI := $(foreach bench,macro leakage,build/$(bench)/player_table.svh build/$(bench)/bound.inc) \
	build/release/stimulus.inc build/powerup/stimulus.inc

.PHONY: all macro setup stimuli decks tables crossings budget plots test unit signoff pending clean rtl flow cosim

all: macro

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

stimuli: $(STIMULI)

$(STIMULI) &: benches/stimulus.py circuits/datasheet_skew.param
	$(PYTHON) benches/stimulus.py build

# the repeated netlists, committed; tests/test_decks.py checks that they match
decks:
	$(PYTHON) -m benches.decks

TABLES := build/tables/delay.csv $(foreach corner,tt ss ff sf fs,build/tables/id_$(corner).csv)

tables: $(TABLES)

$(TABLES) &: modest_key/tables.py signoff/modest_key.limits.toml
	$(PYTHON) -m modest_key.tables build/tables

# the whole macro at the typical corner: start-up word, mask and figures
macro: setup stimuli cosim
	signoff sim $(CONFIG) macro --corner tt

# each block's shortest bench at the crossings of the ranges that CI's corners leave out; not part of CI
CROSSINGS := ff_hot_low,ff_cold_low,ss_hot_high,sf_cold,fs_hot,ss_passives_fast,ff_passives_slow
crossings: setup stimuli
	signoff sim $(CONFIG) header rsnm write_margin release read_path ctrl_timing skew_ref --corner $(CROSSINGS) --out build/crossings

unit: setup stimuli
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn column first
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup stimuli tables layout cosim
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# the CPU budget of the last sign-off run in build/, named by RUN="..."; doc/cpu_budget.rst is written by it
budget:
	@test -n "$(RUN)" || { echo 'make budget RUN="the name of the run"' >&2; exit 2; }
	$(PYTHON) benches/cpu_budget.py build/signoff/mk_column build/signoff/modest_key "$(RUN)" > doc/cpu_budget.rst

# the sequencer's Icarus bench and reset test, and its run through the stock OpenROAD flow into build/flow
rtl:
	bash benches/sequencer/run.sh

flow:
	bash flow/run.sh

# the sequencer and its read-back driver compiled for d_cosim in the macro_seq bench, as one authentication;
# POWERUPS=3 compiles an enrollment, whose run is over the CPU cap of a macro run
SKEW_CODE = $(shell sed -n 's/^\.param datasheet_skew *= *\([0-9][0-9]*\).*/\1/p' circuits/datasheet_skew.param)
COSIM := build/macro_seq/cosim/macro_seq
PLAYERS := build/macro/cosim/player build/leakage/cosim/player

cosim: $(COSIM) $(PLAYERS)

$(COSIM): rtl/mk_sequencer.sv benches/macro_seq.sv circuits/datasheet_skew.param
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s macro_seq -Pmacro_seq.SKEW_CODE=$(SKEW_CODE) -Pmacro_seq.POWERUPS=1 rtl/mk_sequencer.sv benches/macro_seq.sv

# the pin players of the macro and leakage benches, each with the table that benches/stimulus.py writes
$(PLAYERS): build/%/cosim/player: benches/player.sv build/%/player_table.svh
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s player -I build/$* benches/player.sv

# the datasheet's plots from the last sign-off run in build/, named by RUN="..."
plots:
	@test -n "$(RUN)" || { echo 'make plots RUN="the name of the run"' >&2; exit 2; }
	$(PYTHON) -m benches.datasheet_plots build/signoff/modest_key doc "$(RUN)"

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build

# the drawn column into build/gds, and its picture into doc/
.PHONY: layout plot-layout

layout: setup
	$(PYTHON) layout/mk_column.py build/gds/mk_column.gds

plot-layout: layout
	$(PYTHON) layout/plot_column.py build/gds/mk_column.gds doc/mk_column.png
