PYTHON ?= python3
CONFIG := signoff/modest_key.toml
STIMULI := build/macro/stimulus.inc build/leakage/stimulus.inc build/release/stimulus.inc build/powerup/stimulus.inc

.PHONY: all macro setup stimuli decks tables crossings budget test unit signoff pending clean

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
	$(PYTHON) benches/decks.py

TABLES := build/tables/delay.csv $(foreach corner,tt ss ff sf fs,build/tables/id_$(corner).csv)

tables: $(TABLES)

$(TABLES) &: modest_key/tables.py signoff/modest_key.limits.toml
	$(PYTHON) -m modest_key.tables build/tables

# the whole macro at the typical corner: start-up word, mask and figures
macro: setup stimuli
	signoff sim $(CONFIG) macro --corner tt

# each block's shortest bench at the crossings of the ranges that CI's corners leave out; not part of CI
CROSSINGS := ff_hot_low,ff_cold_low,ss_hot_high,sf_cold,fs_hot,ss_passives_fast,ff_passives_slow
crossings: setup stimuli
	signoff sim $(CONFIG) header rsnm write_margin release read_path ctrl_timing skew_ref --corner $(CROSSINGS) --out build/crossings

unit: setup stimuli
	$(PYTHON) -m pytest -q tests

signoff: setup stimuli tables
	signoff run $(CONFIG)

# the CPU budget of the last sign-off run in build/, named by RUN="..."; doc/cpu_budget.rst is written by it
budget:
	@test -n "$(RUN)" || { echo 'make budget RUN="the name of the run"' >&2; exit 2; }
	$(PYTHON) benches/cpu_budget.py build/signoff/modest_key "$(RUN)" > doc/cpu_budget.rst

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
