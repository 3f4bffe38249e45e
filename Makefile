# klondike-column build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: all netlist cosim layout extracted plot plots model-cases schematic-run results-table deps test read signoff crossings clean

all: netlist cosim layout extracted plot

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

# core layout, drawn by the script from the kit's device generators
LVS_NETLISTS := build/lvs/ota.spice build/lvs/pixel.spice
layout: build/gds/core.gds $(LVS_NETLISTS)

# Magic exits cleanly even when the script stops on an error, so the old GDS is removed first.
build/gds/core.gds: layout/core.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

# LVS refuses ideal capacitors: the OTA's estimated wire loads (Cw_*) and the pixel's Cfd_plate, which
# the core draws as metal. The core is matched against the schematic netlists without them.
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p $(dir $@)
	grep -v '^[Cc]' $< > $@

# The netlist that the benches simulate: Magic's extraction, with the photodiode side of each
# transfer gate taken as the pinned well (layout/pinned_pd.py)
extracted: build/extracted/core_pinned.spice

build/extracted/core_pinned.spice: build/gds/core.gds $(LVS_NETLISTS) $(NETLISTS) cells/core.spice cells/colamp.spice layout/pinned_pd.py
	signoff extract signoff/core.toml core -D pinned=
	$(PYTHON) layout/pinned_pd.py build/extracted/core.spice $@

plot: build/core_layout.png

build/core_layout.png: build/gds/core.gds layout/plot.py
	@rm -f $@
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd lyp=$(LYP)
	@test -s $@

# The layout plot, and the datasheet plots from the last sign-off run of signoff/column.toml
PLOT_RUN ?= build/signoff/column
plots: plot
	cp build/core_layout.png doc/core_layout.png
	$(PYTHON) -m pip install -q -r requirements-plots.txt
	$(PYTHON) scripts/plots.py $(PLOT_RUN) doc/plots

# The column benches with the core's schematic in place of its extraction, for the schematic column of
# the results table. CI does not run this target.
SCHEMATIC_JOBS ?= 6
schematic-run: all
	@mkdir -p build
	signoff sim signoff/column.toml read cg noise settle trim --schematic --samples 0 -j $(SCHEMATIC_JOBS) \
		--out build/schematic-run > build/schematic-run.log 2>&1 || true
	@grep -E "^row " build/schematic-run.log || { echo "schematic-run: no row finished, see build/schematic-run.log" >&2; exit 1; }

# The results table of README.md and doc/datasheet.md, from the sign-off runs and build/schematic-run
results-table:
	$(PYTHON) scripts/results_table.py --update README.md doc/datasheet.md

# The logic bench's model cases, drawn by the model bench at tt
model-cases: all
	@mkdir -p build
	signoff sim signoff/column.toml model --corner tt --out build/model-cases > build/model-cases.log 2>&1 || true
	@grep -E "^row model_" build/model-cases.log
	$(PYTHON) scripts/model_cases.py build/model-cases/spec/model/tt/model.json > tests/cases/cal_sar_model_draws.txt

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

# CMS mode: the 20 seeds at a 60 mV target, and the typical corner at 0 and 100 mV, trimmed in the mode.
# The seeds' table goes into doc/cms_trim_seeds.md. CI does not run this target.
CMS_TRIM_SEEDS_JOBS ?= 4
CMS_TRIM_SEEDS_RUN := signoff sim signoff/column.toml trim -j $(CMS_TRIM_SEEDS_JOBS) --corner tt --samples 20 --at cms=1 \
	--at target_mv=60 --out build/cms-trim-seeds
CMS_TRIM_TARGETS_RUN := signoff sim signoff/column.toml trim -j 2 --corner tt --samples 0 --at cms=1 \
	--at target_mv=0,100 --out build/cms-trim-targets
.PHONY: cms-trim-seeds
cms-trim-seeds: all
	@mkdir -p build
	$(CMS_TRIM_SEEDS_RUN) > build/cms-trim-seeds.log 2>&1 || true
	$(CMS_TRIM_TARGETS_RUN) > build/cms-trim-targets.log 2>&1 || true
	$(PYTHON) scripts/trim_seeds_table.py build/cms-trim-seeds.log build/cms-trim-targets.log > build/cms_trim_seeds_table.md
	bash scripts/doc_table.sh build/cms_trim_seeds_table.md "CMS trim seeds" scripts/trim_seeds_table.py doc/cms_trim_seeds.md

# The comparator bench at tt over the 20 mismatch seeds, with a 0 mV target and OUTR at VCM + 35 mV.
# Each seed's trip goes into doc/comparator_seeds.md. CI does not run this target.
COMPARATOR_SEEDS_JOBS ?= 3
COMPARATOR_SEEDS_RUN := signoff sim signoff/column.toml comparator -j $(COMPARATOR_SEEDS_JOBS) --corner tt --samples 20 \
	--at target_mv=0 --at outr_mv=35 --at swap=0,1 --out build/comparator-seeds
.PHONY: comparator-seeds
comparator-seeds: netlist
	@mkdir -p build
	$(COMPARATOR_SEEDS_RUN) > build/comparator-seeds.log 2>&1 || true
	$(PYTHON) scripts/comparator_seeds.py build/comparator-seeds '$(COMPARATOR_SEEDS_RUN)' > build/comparator_seeds.md
	mv build/comparator_seeds.md doc/comparator_seeds.md
	@tail -4 doc/comparator_seeds.md

# outside CI: the pixel voltage sweep on the extracted core, table in doc/pixel_voltages.md
PIXEL_SWEEP_JOBS ?= 4
.PHONY: pixel-sweep
pixel-sweep: all
	JOBS=$(PIXEL_SWEEP_JOBS) bash scripts/pixel_sweep.sh benches/pixel_sweep_points.txt doc/pixel_voltages.md

# outside CI: the benches at both ends of each pin's range, table in doc/pin_ranges.md
PIN_RANGES_JOBS ?= 4
.PHONY: pin-ranges
pin-ranges: all
	JOBS=$(PIN_RANGES_JOBS) bash scripts/pin_ranges.sh benches/pin_ranges.txt doc/pin_ranges.md
