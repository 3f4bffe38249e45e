# klondike-column build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist cosim deps test read signoff clean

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
	signoff sim signoff/column.toml read --corner tt --samples 0

signoff: all
	signoff run signoff/column.toml

clean:
	rm -rf build

# The two seeds of the 20 with the highest and lowest untrimmed dark output, at targets of 0 and 100 mV.
# signoff runs seeds 1 to N, so N is the higher of the two seed numbers. CI does not run this target.
TRIM_SEEDS_UP_TO ?= 20
TRIM_SEEDS_JOBS ?= 3
.PHONY: trim-seeds
trim-seeds: all
	@mkdir -p build
	signoff sim signoff/column.toml trim -j $(TRIM_SEEDS_JOBS) --corner tt --samples $(TRIM_SEEDS_UP_TO) --at target_mv=0,100 \
		--out build/trim-seeds > build/trim-seeds.log 2>&1 || true
	@grep -E "^(trim|row) " build/trim-seeds.log || { echo "trim-seeds: no run finished, see build/trim-seeds.log" >&2; exit 1; }
	@! grep -q "^row .*, missed" build/trim-seeds.log || echo "trim-seeds: rows missed, listed above"
