# kusan-column build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := column_load bias_mirror sample_switch dac_array dac_switches comparator
NETLISTS := $(LEAVES:%=build/schematic/%.spice)
LOGIC_LIB := build/logic/kusan_logic.so

.PHONY: all netlists logic convert test clean

all: netlists logic

netlists: $(NETLISTS)

logic: $(LOGIC_LIB)

# xschem writes the top level as a commented subcircuit, so the markers are restored
build/schematic/%.spice: xschem/%.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/schematic --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }

xschem/dac_array.sch: scripts/write_dac_array.py
	$(PYTHON) scripts/write_dac_array.py > $@.tmp && mv $@.tmp $@

# vlnggen names its library after a .v source only, so from .sv files it writes ".so"
$(LOGIC_LIB): rtl/kusan_logic.sv rtl/sar_control.sv
	@rm -rf build/logic && mkdir -p build/logic
	cd build/logic && cp ../../rtl/sar_control.sv ../../rtl/kusan_logic.sv . && \
	  ngspice vlnggen -- -Wall --top-module kusan_logic kusan_logic.sv sar_control.sv > vlnggen.log 2>&1 || \
	  { cat vlnggen.log >&2; exit 1; }
	@test -s build/logic/.so || { cat build/logic/vlnggen.log >&2; echo "vlnggen wrote no library" >&2; exit 1; }
	mv build/logic/.so $@

convert: all
	signoff sim signoff/kusan_column.toml transfer --corner typical --samples 0

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/kusan_column.toml

clean:
	rm -rf build
