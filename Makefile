# bunting-biquad build and runs

SHELL := /bin/bash
PYTHON ?= python3
NGSPICE ?= ngspice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bq_core bq_dac bq_ladder bq_cmp bq_fsf bq_drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/biquad.toml
CORNER ?= tt

BENCH ?= cal_ac
CODE ?= 16
HALF ?= 0
SAR_SOURCES := rtl/bunting_sar_cosim.sv rtl/bunting_sar.sv

.PHONY: all netlist cosim bench forced_code signoff test check clean

all: netlist cosim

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

# Run one bench at one corner, nominal devices
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# Hold the SAR pins at CODE and HALF without calibrating, and print f0 and Q
forced_code: all
	signoff sim offline/forced_code.toml forced_code --corner $(CORNER) --samples 0 \
	  --at code=$(CODE) --at half=$(HALF) --out build/signoff/forced_code/$(CORNER)_$(CODE)_$(HALF)

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Run the tests, then the sign-off
check: test signoff

clean:
	rm -rf build

# Runs outside CI
include offline/offline.mk
