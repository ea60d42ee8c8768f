PYTHON ?= python3
CORNER ?= tt
VDD ?=
T ?=
RSENS ?= 1e6
N ?= 2

# signoff's corner names
corner_name = $(if $(filter tt,$(1)),typ,$(if $(filter ss,$(1)),slow,$(if $(filter ff,$(1)),fast,$(error CORNER must be tt, ss or ff, not $(1)))))
# one --at for each setting: commas inside one --at would make a sweep
at_args = $(foreach setting,$(strip $(if $(VDD),vdd=$(VDD)) $(if $(T),temp=$(T)) $(1)),--at $(setting))

TABLE_DECKS := $(wildcard tables/*.sp)
BLOCKS := $(wildcard spice/benzol_*.sp)
TABLES_DIR := build/tables/$(CORNER)

.PHONY: check rtl tables sim testmode layout core clean

check: rtl
	$(PYTHON) -m pytest -q tests

rtl: build/rtl/benzol_ctrl.vvp

build/rtl/benzol_ctrl.vvp: rtl/benzol_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Every corner is swept, since some blocks are sized at slow and fast; CORNER picks the sizing report
tables:
	for corner in tt ss ff; do \
	  folder=build/tables/$$corner; mkdir -p $$folder; \
	  $(PYTHON) -m benzol.header $$corner > $$folder/header.spi || exit 1; \
	  $(PYTHON) -m benzol.header --spiceinit > $$folder/.spiceinit || exit 1; \
	  for deck in $(TABLE_DECKS); do \
	    name=$$(basename $$deck .sp); \
	    cat $$folder/header.spi $(BLOCKS) $$deck > $$folder/$$name.sp || exit 1; \
	    (cd $$folder && ngspice -b $$name.sp > $$name.log 2>&1) || { tail -20 $$folder/$$name.log; exit 1; }; \
	  done; \
	done
	$(PYTHON) -m sizing --tables $(TABLES_DIR)

sim: rtl
	signoff sim signoff/benzol.toml sim --corner $(call corner_name,$(CORNER)) $(call at_args,rsens=$(RSENS) n_window=$(N))
	@echo "run folder: $$(ls -d build/signoff/benzol.sim.sim/spec/sim/*/)"

testmode: rtl
	signoff sim signoff/benzol.toml testmode --samples 0 --corner $(call corner_name,$(CORNER)) $(call at_args,)
	@echo "run folder: $$(ls -d build/signoff/benzol.sim.testmode/spec/testmode/*/)"

# One conversion of the real-number model at RSENS, beside the ideal ratio: the committed typical
# parameters, or a model bench run folder's (MODEL_DIR=build/signoff/.../model/fast); MODEL_N sets
# the window, by default the largest N whose code fits 20 bits; SL=000 for one slice, CS for a
# capacitance across the sensor in farads
.PHONY: model
model:
	$(PYTHON) -m benzol.model --rsens $(RSENS) $(if $(MODEL_DIR),--folder $(MODEL_DIR)) $(if $(MODEL_N),--n $(MODEL_N)) \
	  $(if $(SL),--sl $(SL)) $(if $(CS),--cs $(CS))

# Logic bench around the model and the reset test, in Icarus
.PHONY: logic
logic:
	signoff sim signoff/benzol.toml logic
	@echo "run folder: $$(ls -d build/signoff/benzol.sim.logic/spec/logic/*/)"

# Drawn array: the script, then DRC, LVS and extraction with the array's own row
LAYOUT := build/layout/benzol_array.gds

layout: $(LAYOUT)

$(LAYOUT): layout/benzol_array.py
	$(PYTHON) layout/benzol_array.py

core: $(LAYOUT)
	signoff run signoff/benzol_array.toml

# Conversion logic through the stock OpenROAD flow, with its timing and power report
.PHONY: flow
flow:
	signoff sim signoff/benzol.toml flow
	@echo "run folder: $$(ls -d build/signoff/benzol.sim.flow/spec/flow/*/)"

# Datasheet from the last whole sign-off run: doc/datasheet.rst and its plots; RUN names the run's
# commit where build/signoff/run.txt is missing
.PHONY: datasheet
datasheet:
	$(PYTHON) -m benzol.datasheet --run-dir build/signoff/benzol $(if $(RUN),--run $(RUN))

clean:
	rm -rf build
