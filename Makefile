# Photon counter channel
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/counter.toml
STAGE1 := signoff/stage1.toml
GDS := build/gds/stage1.gds
EXTRACTED := build/extracted/stage1.spice

.PHONY: all typical test unit model layout extract loads picture signoff slow fast pending crossings random settings clean

# typical low-range count, the main function
all: typical

typical: layout
	signoff sim $(CONFIG) count_low --corner tt

MODEL := model/parameters_tt.sv model/hold_comparator.sv model/stage1.sv model/stage2.sv model/counter.sv

# unit tests, the model's testbench, the drawn stage one and its loads, then the whole sign-off
test: unit model loads signoff

unit:
	$(PYTHON) -m pytest -q

# real-number model at tt, counted from CLEAR in both ranges
model:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/counter_tb $(MODEL) model/counter_tb.sv
	vvp -n build/model/counter_tb

layout:
	$(PYTHON_EXE) layout/stage1.py

extract: layout
	signoff extract $(STAGE1) stage1

# stage two's copy of the extracted hold-node load
loads: extract
	$(PYTHON) layout/extracted_loads.py $(EXTRACTED) --check cells/stage2.spice

picture: layout
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/stage1_layout.png

signoff: layout
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true
	signoff run $(STAGE1)
	signoff run $(CONFIG)

slow: layout
	signoff sim $(CONFIG) count_low --corner ss_cold
	signoff sim $(CONFIG) count_high --corner ss_cold

fast: layout
	signoff sim $(CONFIG) count_low --corner ff_hot
	signoff sim $(CONFIG) count_high --corner ff_hot

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache

# Records outside CI: crossings, random arrivals, time-step settings
crossings: layout
	-signoff run corners/crossings.toml --only spec -v | tee build/crossings.log
	@echo "table: build/signoff/crossings/spec/table.md"

random: layout
	-signoff run corners/random.toml --only spec -v | tee build/random.log
	@echo "table: build/signoff/random/spec/table.md"

settings: layout
	-signoff run corners/settings.toml --only spec -v | tee build/settings.log
	@echo "table: build/signoff/settings/spec/table.md"

# Datasheet figures outside CI: their runs, then the PNGs under doc/
figure-data: layout
	-signoff run corners/figures.toml --only spec -v -j 2 | tee build/figures.log
	-signoff sim $(CONFIG) trip --corner tt -j 2 | tee build/figures_trip.log
	@echo "table: build/signoff/figures/spec/table.md"

figures:
	$(PYTHON) doc/figures.py

.PHONY: figure-data figures

# Model records outside CI: each corner's model parameters, then the records in Icarus
model-parameters: layout
	@mkdir -p build
	-signoff run corners/model.toml --only spec -v | tee build/model-parameters.log

records: SHELL := /bin/bash
records:
	@mkdir -p build/records
	@status=0; for record in rate hold frames; do \
		set -o pipefail; $(PYTHON) benches/model_records.py $$record 2>&1 | tee build/records/$$record.log || status=1; \
	done; exit $$status

.PHONY: model-parameters records

# SPAD held across CLEAR's fall, outside CI
straddle: layout
	-signoff run corners/straddle.toml --only spec -v | tee build/straddle.log
