# klondike-column build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist cosim deps test read signoff crossings clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, which CI starts empty
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(dir $@) -N $(notdir $@) $<
	@test -s $@

cosim: build/cosim/cal_sar.vvp

build/cosim/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

read: all
	@bash scripts/read.sh

signoff: all
	signoff run signoff/column.toml

clean:
	rm -rf build

# outside CI: each block's shortest bench at the crossings of the ranges
crossings: all
	bash scripts/crossings.sh
