# kusan-column build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The kit and the tools are checked before anything is built, so that a missing one is named at once
# and not as a failed command line further down.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
SETUP_FAULT := $(shell PDK_ROOT='$(PDK_ROOT)' PYTHON='$(PYTHON)' scripts/check_setup.sh)
ifneq ($(SETUP_FAULT),)
$(error $(SETUP_FAULT))
endif
endif

LEAVES := column_load bias_mirror sample_switch dac_array dac_switches_p dac_switches_n gate_detector comparator
NETLISTS := $(LEAVES:%=build/schematic/%.spice)
LOGIC_LIB := build/logic/kusan_logic.so
MAPPED := build/logic/sar_control_mapped.v build/logic/cells_sim.v
TYPICAL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all netlists logic mapped layout flow plots convert crossings comparator-offset test clean

all: netlists logic mapped layout flow

netlists: $(NETLISTS)

logic: $(LOGIC_LIB)

mapped: $(MAPPED)

layout: build/layout/dac_array.gds

flow: build/flow/sar_control_filled.v

plots: doc/dac_array.png

# Magic carries on after a Tcl error and exits 0, so its log is searched as well.
build/layout/dac_array.gds: layout/dac_array.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dac_array.tcl > magic.log 2>&1 || \
	  { cat magic.log >&2; exit 1; }
	@! grep -i "error" build/layout/magic.log >&2 || { echo "magic stopped on an error in layout/dac_array.tcl" >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS" >&2; exit 1; }

doc/dac_array.png: build/layout/dac_array.gds scripts/plot_dac_array.py
	$(PYTHON_EXE) scripts/plot_dac_array.py $< $@

# the datasheet's curves and table, from the last `signoff run signoff/kusan_column.toml`
SIGNOFF_RUN := build/signoff/kusan_column
DATASHEET_RUN ?= the sign-off run in $(SIGNOFF_RUN)

datasheet:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $(SIGNOFF_RUN) doc
	PYTHONPATH=. $(PYTHON) scripts/write_datasheet_table.py $(SIGNOFF_RUN)/spec/values.csv doc/datasheet_table.rst "$(DATASHEET_RUN)"

# xschem writes the top level as a commented subcircuit, so the markers are restored
build/schematic/%.spice: xschem/%.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/schematic --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	sed -i -e '/^\*\*\.subckt /,/^\*\.[io]*pin /s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' \
	  -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }

xschem/dac_array.sch: scripts/write_dac_array.py
	$(PYTHON) scripts/write_dac_array.py > $@.tmp && mv $@.tmp $@

xschem/dac_switches_%.sch: scripts/write_dac_switches.py
	$(PYTHON) scripts/write_dac_switches.py $* > $@.tmp && mv $@.tmp $@

xschem/gate_detector.sch: scripts/write_dac_switches.py
	$(PYTHON) scripts/write_dac_switches.py detector > $@.tmp && mv $@.tmp $@

# vlnggen names its library after a .v source only, so from .sv files it writes ".so"
$(LOGIC_LIB): rtl/kusan_logic.sv rtl/sar_control.sv
	@rm -rf build/verilator && mkdir -p build/verilator build/logic
	cd build/verilator && cp ../../rtl/sar_control.sv ../../rtl/kusan_logic.sv . && \
	  ngspice vlnggen -- -Wall --top-module kusan_logic kusan_logic.sv sar_control.sv > vlnggen.log 2>&1 || \
	  { cat vlnggen.log >&2; exit 1; }
	@test -s build/verilator/.so || { cat build/verilator/vlnggen.log >&2; echo "vlnggen wrote no library" >&2; exit 1; }
	mv build/verilator/.so $@

# A copy of the Liberty in build/ keeps yosys's abc clear of long paths.
build/logic/typical.lib: $(TYPICAL_LIB)
	@mkdir -p build/logic
	cp $< $@

build/logic/sar_control_synth.v: rtl/sar_control.sv scripts/synth_sar_control.ys build/logic/typical.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log scripts/synth_sar_control.ys

build/logic/sar_control_mapped.v: build/logic/sar_control_synth.v scripts/buffer_ports.tcl
	openroad -no_init -exit scripts/buffer_ports.tcl > build/logic/buffer_ports.log 2>&1 || \
	  { cat build/logic/buffer_ports.log >&2; exit 1; }
	@test -s $@ || { echo "openroad wrote no netlist" >&2; exit 1; }

# cell models for Icarus, made from the Liberty's functions
build/logic/cells_sim.v: build/logic/typical.lib
	TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func build/logic/typical.lib; write_verilog -noattr $@"

# The stock OpenROAD flow on sar_control, about a minute on one thread. The filled netlist is its last output.
build/flow/sar_control_filled.v: rtl/sar_control.sv $(wildcard flow/*)
	flow/run_flow.sh

convert: all
	@echo "convert: the transfer bench at typical, 19 whole-column frames (16 levels and 3 range frames)," \
	  "then the model's block benches and threshold sweeps; one simulation at a time, so about 12 to 16" \
	  "minutes on a machine of 8 cores, as on one"
	signoff sim signoff/kusan_column.toml transfer --corner typical --samples 0

# Each block's shortest bench at the crossings of the ranges, outside CI, two simulations at a time.
# A corner whose runs fail still gets its log, and the table records the failure.
CROSSINGS := slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := comparator comparator_noise sample_switch dac_switches column_load dac_cap dac_weights

crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo $$? > build/crossings/$$corner.status; \
	  cat build/crossings/$$corner.log; \
	done
	$(PYTHON) scripts/write_crossings.py build/crossings doc/crossings.rst $(CROSSINGS)

# 200 mismatch samples of the comparator's threshold at typical, about 20 minutes on two cores
OFFSET_RUN := build/offset
OFFSET_SOURCE = comparator schematic of commit $(shell git log -1 --format=%h -- xschem/comparator.sch)$(shell git diff --quiet HEAD -- xschem/comparator.sch || echo ' with uncommitted changes')

comparator-offset: netlists
	signoff sim characterise/offset.toml comparator_offset --samples 200 -j 2 --out $(OFFSET_RUN)
	$(PYTHON) -m kusan.offset_record $(OFFSET_RUN)/spec/values.csv doc/comparator_offset.rst "$(OFFSET_SOURCE)"

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dac_array.toml
	signoff run signoff/kusan_column.toml

clean:
	rm -rf build
