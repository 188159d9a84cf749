# Dertic build and test

SIGNOFF ?= signoff
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
CORES ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))
REVIEW_CORNERS ?= tt,ss_cold,ss_hot,ff_hot

.PHONY: all venv tables check unit demo test signoff pending review timing crossed clean logic flow

all: tables check

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) tables/make_tables.py --corner tt
	$(PYTHON) tables/make_tables.py --corner ss
	$(PYTHON) tables/make_tables.py --corner ff

check:
	@for config in $(RUNS) $(LIMITS); do $(SIGNOFF) validate $$config || exit 1; done

# whole generator at typical, with a plot of its pulses
demo: venv extracted
	$(SIGNOFF) sim signoff/dertic.toml demo --corner tt
	$(PYTHON) doc/plot_pulses.py build/signoff/dertic.sim.demo/spec/demo/tt/pulses.txt build/demo_pulses.png

test: all unit signoff pending

# edge, width, count and peak scripts of the benches
unit: venv
	$(PYTHON) -m pytest -q tests

# trim-search logic: Icarus testbench and reset test
logic:
	tb/run_logic.sh

signoff:
	@status=0; for config in $(RUNS); do $(SIGNOFF) run $$config -j $(CORES) || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# design-review runs, recorded in doc/review_runs.rst
REVIEW_ALL := bias_trim bias_wake dac_step comparator_delay nor_load
REVIEW_TT := codes_held codes_pairs
REVIEW_HOT := steer_leak
REVIEW_LINE := repeat_hi
BENCHES := function code1 codes code1023 repeat wake supply powerdown jitter

review: extracted
	@mkdir -p build/review
	@for bench in $(REVIEW_ALL); do $(SIGNOFF) sim signoff/dertic.toml $$bench --corner $(REVIEW_CORNERS) | tee build/review/$$bench.log; done
	@for bench in $(REVIEW_TT); do $(SIGNOFF) sim signoff/dertic.toml $$bench --corner tt | tee build/review/$$bench.log; done
	@for bench in $(REVIEW_HOT); do $(SIGNOFF) sim signoff/dertic.toml $$bench --corner ff_hot | tee build/review/$$bench.log; done
	@for bench in $(REVIEW_LINE); do $(SIGNOFF) sim signoff/dertic.toml $$bench --corner tt,ss_cold,ff_hot | tee build/review/$$bench.log; done

# block runs at the crossings of the supply, temperature, process and
# passive corners, with codes 1 to 32 after the search, recorded in
# doc/crossed_runs.rst
CROSSED := steer_sweep steer_leak bias_trim comparator_delay nor_load function code1 codes code1023

crossed: extracted
	@mkdir -p build
	$(SIGNOFF) sim review/crossed.toml $(CROSSED) -j $(CORES) --out build/crossed | tee build/crossed.log

# CPU time of each bench at tt, one at a time
timing: extracted
	@mkdir -p build/review
	@for bench in $(BENCHES); do /usr/bin/time -f "$$bench %e s" $(SIGNOFF) sim signoff/dertic.toml $$bench --corner tt --samples 0 2>&1 | tail -n 1; done | tee build/review/timing.log

# logic through the stock OpenROAD flow, two threads
flow:
	python3 flow/flow.py

clean:
	rm -rf build

# drawn core, needed by every configuration that reads its layout, and its
# extracted netlist with the parallel fingers merged
.PHONY: layout layout_png extracted
signoff: layout extracted

layout: venv
	$(PYTHON) layout/core.py

extracted: layout
	$(SIGNOFF) extract signoff/core.toml core --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

layout_png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
