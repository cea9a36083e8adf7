# Giadu build and checks
# The benches' post scripts call python3, which must be the project's venv
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp_rx sp_tx noise_rx p1db_tx p1db_rx power bias_block hold_tx function trim model
TILE_BENCHES := phase_states combiner tile_bias element phase_p1db standby

.PHONY: all benches test check signoff layout model trim records long-function hold-sweep plots clean

all: benches

# Every bench once at the typical corner, with its printed figures
benches: layout model
	@set -e; for bench in $(BENCHES); do \
		signoff sim signoff/giadu.toml $$bench --corner tt; \
	done; \
	for bench in $(TILE_BENCHES); do \
		signoff sim signoff/tile.toml $$bench --corner tt; \
	done

# Drawn core, for DRC, LVS and extraction
layout:
	$(PYTHON_EXE) layout/giadu_core.py build/layout/giadu_core.gds

# Verilog-A model, compiled for ngspice
MODEL_OSDI := build/model/giadu.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/giadu.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Outside CI: production trim over the four corners
TRIM_SAMPLES ?= 100
TRIM_JOBS ?= $(shell nproc)

trim: layout
	$(PYTHON) -m giadu.production --samples $(TRIM_SAMPLES) --jobs $(TRIM_JOBS) --out build/trim

# Outside CI: the model's long records, from a model bench run at tt
records: model layout
	$(PYTHON) -m giadu.records --out build/records

# Outside CI: the function bench's two records held 200 ns after the edge at
# tt and ss_cold, which set the bench's hold (build/long-function)
long-function: layout
	signoff sim review/long_function.toml function_long --corner tt,ss_cold --out build/long-function

# Outside CI: the transmit levels from -16 to -5 dBm, each held 20 ns, at the
# four corners and the four crossings (build/hold-sweep)
HOLD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_passive_bcs,ss_hot_passive_bcs,ff_passive_wcs

hold-sweep: layout
	signoff sim review/crossings.toml hold_sweep --corner $(HOLD_CORNERS) -j 1 --out build/hold-sweep

# Datasheet plots and both modes' Touchstone files at the four corners, committed,
# from the CI run's output (build/signoff/giadu), the trim run and the model records.
# The captions name the run by RUN_COMMIT, the commit that the run was made of.
RUN ?= build/signoff/giadu
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/giadu_core.gds doc/giadu_core_layout.png
	$(PYTHON) -m giadu.plots --run $(RUN) --trim build/trim --records build/records --commit $(RUN_COMMIT) --out doc

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done
	@echo "== open items, signoff/pending"
	@cat signoff/pending

check: test signoff

# Outside CI: the crossing corners and the design review's variant runs
.PHONY: crossings review
FUNCTION ?= yes
COMMIT ?=

crossings:
	$(PYTHON) review/run.py crossings $(if $(filter no,$(FUNCTION)),--no-function) $(if $(COMMIT),--commit $(COMMIT))

# The variant patches edit the schematic of the design review's closure,
# commit c64824e, before the core was drawn, and apply to that commit only.
# The node bar variant edits the drawn core's extraction, so it and its
# baseline run on the working tree, or on EXTRACTED_COMMIT when given.
REVIEW_COMMIT ?= c64824e
EXTRACTED_COMMIT ?=

review:
	$(PYTHON) review/run.py review --commit $(REVIEW_COMMIT) $(if $(EXTRACTED_COMMIT),--extracted-commit $(EXTRACTED_COMMIT))

clean:
	rm -rf build
