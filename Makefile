# ButtonCellPressureReadout build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	--tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -q -x -n -s -o build

CELLS := bias ota tgate tgate_lvt driver phasegen core
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists test blocks cases clean

all: netlists

netlists: $(NETLISTS) build/core.sch

# The committed core schematic is typed by its generator; a fresh copy goes
# to build/ so sign-off can compare the two.
build/core.sch: cells/gen_core.py $(wildcard cells/*.sym) | build
	@$(PYTHON) cells/gen_core.py --out $@

# Netlist a leaf schematic. xschem can exit 10 and still write a netlist, and
# can exit 0 with a symbol missing, so the log and the text are checked too.
build/%.spice: cells/%.sch $(wildcard cells/*.sym) | build
	@echo "netlist $*"
	@rm -f $@
	@$(XSCHEM) $< > build/$*.xschem.log 2>&1; echo "exit $$?" >> build/$*.xschem.log
	@grep -q '^exit 0$$' build/$*.xschem.log || { cat build/$*.xschem.log; echo "xschem failed on $<"; exit 1; }
	@test -s $@ || { echo "no netlist written for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "missing symbol in $*"; exit 1; }
	@! grep -niE 'error|unconnected' build/$*.xschem.log || { echo "xschem complained about $*"; exit 1; }

# The core netlist carries its children, so it is rebuilt when one changes.
build/core.spice: cells/ota.sch cells/tgate.sch cells/tgate_lvt.sch

build:
	mkdir -p build

test:
	$(PYTHON) -m pytest -q tests

# Block benches at the three corners; figures land in build/blocks/BENCH.CORNER.txt
BLOCK_BENCHES := ota_gain sfb_resistance driver_edges phasegen_timing
CORNERS := tt ss_cold ff_hot
blocks: netlists
	@mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  echo "block bench $$bench at $$corner"; \
	  signoff sim benches/blocks.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner \
	    > build/blocks/$$bench.$$corner.txt 2>&1 || exit 1; \
	  head -n 1 build/blocks/$$bench.$$corner.txt; \
	done; done

# Design review cases outside the rows: the transfer with a nominal die
# (benches/cases.toml) at both cap corners; figures in build/cases/
cases: netlists
	@mkdir -p build/cases
	@for corner in ss_cold ff_hot; do \
	  echo "case transfer_nominal_die at $$corner"; \
	  signoff sim benches/cases.toml transfer_nominal_die --corner $$corner --out build/cases/transfer_nominal_die.$$corner \
	    > build/cases/transfer_nominal_die.$$corner.txt 2>&1 || exit 1; \
	  head -n 1 build/cases/transfer_nominal_die.$$corner.txt; \
	done

clean:
	rm -rf build
