# bunting-biquad build and runs

SHELL := /bin/bash
PYTHON ?= python3
NGSPICE ?= ngspice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bq_core bq_dac bq_ladder bq_cmp bq_fsf bq_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/biquad.toml
CONFIGS := signoff/biquad.toml signoff/core.toml signoff/passives.toml
CORNER ?= tt

BENCH ?= cal_ac
CODE ?= 16
HALF ?= 0
SAR_SOURCES := rtl/bunting_sar_cosim.sv rtl/bunting_sar.sv
MODEL_OSDI := build/model/bunting_model.osdi

.PHONY: all netlist cosim model layout layout-png area bench forced_code sar_tb sar_flow signoff test check clean

all: netlist cosim model layout

# Write cell SPICE from the xschem schematics
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath build/netlist) $(abspath $<) >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Compile the SAR for d_cosim (Icarus)
cosim: build/sar/bunting_sar.vvp

build/sar/bunting_sar.vvp: $(SAR_SOURCES)
	@mkdir -p build/sar
	iverilog -g2012 -Wall -o $@ $(SAR_SOURCES)

# Compile the Verilog-A model for ngspice (OSDI)
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/bunting_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# Draw the core in Magic (batch) and write its GDS
layout: build/gds/bq_core.gds

build/gds/bq_core.gds: layout/bq_core.tcl build/netlist/bq_core.spice
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/bq_core.tcl </dev/null

# Draw the layout picture for the README (generated, committed)
layout-png: build/gds/bq_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/bq_core.gds doc/figures/bq_core_layout.png

# Estimate the blocks' areas from the drawn core's (see the datasheet)
CORE_AREA_UM2 ?= 14217
area: netlist
	$(PYTHON) -m bunting.area $(NETLISTS) spice/bunting_biquad.spice --drawn bq_core $(CORE_AREA_UM2)

# Run one bench at one corner, nominal devices
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# Hold the SAR pins at CODE and HALF without calibrating, and print f0 and Q
forced_code: all
	signoff sim offline/forced_code.toml forced_code --corner $(CORNER) --samples 0 \
	  --at code=$(CODE) --at half=$(HALF) --out build/signoff/forced_code/$(CORNER)_$(CODE)_$(HALF)

# Run the SAR's self-checking bench in Icarus
sar_tb:
	$(PYTHON) -m bunting.benches.sar_tb build/sar_tb

# Take the SAR through the stock OpenROAD flow
sar_flow:
	$(PYTHON) -m bunting.benches.sar_flow build/sar_flow

# Run the whole sign-off
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the tests, then the sign-off
check: test signoff

clean:
	rm -rf build

# Runs outside CI
include offline/offline.mk
include offline/datasheet.mk
