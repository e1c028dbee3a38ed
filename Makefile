# kusan-column build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := column_load bias_mirror sample_switch dac_array dac_switches comparator
NETLISTS := $(LEAVES:%=build/schematic/%.spice)
LOGIC_LIB := build/logic/kusan_logic.so
MAPPED := build/logic/sar_control_mapped.v build/logic/cells_sim.v
TYPICAL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all netlists logic mapped convert test comparator-offset clean

all: netlists logic mapped

netlists: $(NETLISTS)

logic: $(LOGIC_LIB)

mapped: $(MAPPED)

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

xschem/dac_switches.sch: scripts/write_dac_switches.py
	$(PYTHON) scripts/write_dac_switches.py > $@.tmp && mv $@.tmp $@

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

convert: all
	signoff sim signoff/kusan_column.toml transfer --corner typical --samples 0

# 200 mismatch samples of the comparator's threshold at typical, about 20 minutes on two cores
OFFSET_RUN := build/offset
OFFSET_SOURCE = comparator schematic of commit $(shell git log -1 --format=%h -- xschem/comparator.sch)$(shell git diff --quiet HEAD -- xschem/comparator.sch || echo ' with uncommitted changes')

comparator-offset: netlists
	signoff sim characterise/offset.toml comparator_offset --samples 200 -j 2 --out $(OFFSET_RUN)
	$(PYTHON) -m kusan.offset_record $(OFFSET_RUN)/spec/values.csv doc/comparator_offset.rst "$(OFFSET_SOURCE)"

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/kusan_column.toml

clean:
	rm -rf build
