# Photon counter channel
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/counter.toml
CHANNEL := signoff/channel.toml
GDS := build/gds/counter.gds
EXTRACTED := build/extracted/counter.spice

# configurations of the sign-off, the longest first, and the cores each may take; counter
# takes every core, because the other four need about a tenth of its CPU time
CONFIGS := counter channel stage2 stage1 bias
CORES_counter := 8
CORES_channel := 2
CORES_stage2 := 2
CORES_stage1 := 1
CORES_bias := 1

.PHONY: all typical test unit model layout lef extract loads picture signoff slow fast pending crossings random settings clean

# typical low-range count, the main function
all: typical

typical: layout
	signoff sim $(CONFIG) count_low --corner tt

MODEL := model/parameters_tt.sv model/hold_comparator.sv model/stage1.sv model/stage2.sv model/counter.sv

# unit tests, the model's testbench, the drawn channel and its loads, then the whole sign-off
test: unit model loads signoff

unit:
	$(PYTHON) -m pytest -q

# real-number model at tt, counted from CLEAR in both ranges
model:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/counter_tb $(MODEL) model/counter_tb.sv
	vvp -n build/model/counter_tb

# the drawn blocks, the channel macro and two macros side by side
layout:
	$(PYTHON_EXE) layout/stage1.py
	$(PYTHON_EXE) layout/stage2.py
	$(PYTHON_EXE) layout/bias.py
	$(PYTHON_EXE) layout/channel.py
	$(PYTHON_EXE) layout/pair.py

# the macro's LEF abstract, written by Magic from its GDS
lef: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null

extract: layout
	signoff extract $(CHANNEL) counter

# twin nets of the two stages in the macro's extraction
loads: extract
	$(PYTHON) layout/extracted_loads.py $(EXTRACTED)

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/stage1.gds doc/stage1_layout.png
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/channel_layout.png --width 500 --height 860

# every configuration side by side; each one's verdict is printed as it ends, then every log
signoff: layout lef
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true
	@mkdir -p build/logs && rm -f build/logs/signoff-*.status
	@$(foreach config,$(CONFIGS),echo "started: signoff run signoff/$(config).toml -j $(CORES_$(config))"; \
		(signoff run signoff/$(config).toml -j $(CORES_$(config)) > build/logs/signoff-$(config).log 2>&1; \
		echo $$? > build/logs/signoff-$(config).status) & ) \
	left="$(CONFIGS)"; while [ -n "$$left" ]; do sleep 20; still=""; for config in $$left; do \
		if [ -f build/logs/signoff-$$config.status ]; then echo "ended: $$config, $$(tail -n 1 build/logs/signoff-$$config.log)"; \
		else still="$$still $$config"; fi; done; left="$$still"; done; \
	status=0; for config in $(CONFIGS); do echo; echo "=== signoff run signoff/$$config.toml"; cat build/logs/signoff-$$config.log; \
		[ "$$(cat build/logs/signoff-$$config.status)" = 0 ] || status=1; done; exit $$status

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
	-signoff run corners/model.toml --only spec -v -j 2 | tee build/model-parameters.log

records: SHELL := /bin/bash
records:
	@mkdir -p build/records
	@status=0; for record in rate hold range frames; do \
		set -o pipefail; $(PYTHON) benches/model_records.py $$record 2>&1 | tee build/records/$$record.log || status=1; \
	done; exit $$status

.PHONY: model-parameters records

# SPAD held across CLEAR's fall, outside CI
straddle: layout
	-signoff run corners/straddle.toml --only spec -v | tee build/straddle.log

# VREF sources' ground 1.25 mV below and above the channel's VSS, outside CI
vref-ground: layout
	-signoff run corners/vref_ground.toml --only spec -v -j 2 | tee build/vref_ground.log

.PHONY: straddle vref-ground

# Hold leakage by device at tt 27 C, tt 37 C and ff_hot, and the reset switch candidates, outside CI
leakage:
	@mkdir -p build
	-signoff sim corners/leakage.toml hold_leakage_devices --corner tt --at temp=27,37 --out build/leakage/devices_tt | tee build/leakage.log
	-signoff sim corners/leakage.toml hold_leakage_devices --corner ff_hot --out build/leakage/devices_ff | tee -a build/leakage.log
	-signoff sim corners/leakage.toml reset_candidates --corner tt --at temp=37 --out build/leakage/candidates_tt | tee -a build/leakage.log
	-signoff sim corners/leakage.toml reset_candidates --corner ss_cold --out build/leakage/candidates_ss | tee -a build/leakage.log
	-signoff sim corners/leakage.toml reset_candidates --corner ff_hot --at temp=37,85 --out build/leakage/candidates_ff | tee -a build/leakage.log
	-signoff sim corners/leakage.toml hold_tail --corner tt --at temp=37 --out build/leakage/tail_tt | tee -a build/leakage.log

.PHONY: leakage

# Long low-range frames on transistors, outside CI: the time-step check, then the frames
long-frames: layout
	-signoff run corners/long_frames.toml --only spec -v -j 2 | tee build/long_frames.log
	@echo "table: build/signoff/long_frames/spec/table.md"

.PHONY: long-frames
