# CURB build
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/curb.toml

CELLS := $(basename $(notdir $(wildcard xschem/curb_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics check-schematics netlist rtl test tt signoff clockloss clean
all: netlist rtl

# leaf schematics are typed out from their descriptions in xschem/gen
schematics:
	tclsh xschem/gen/generate.tcl

check-schematics:
	@rm -rf build/schcheck && mkdir -p build/schcheck
	@cp -r xschem build/schcheck/
	@tclsh build/schcheck/xschem/gen/generate.tcl >/dev/null
	@diff -r -q xschem build/schcheck/xschem >/dev/null || \
	  { echo "schematics differ from their descriptions, run make schematics"; exit 1; }
	@echo "schematics match their descriptions"

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is removed first and checked after
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >/dev/null
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Icarus image that d_cosim loads
rtl: build/rtl/curb_test.vvp

build/rtl/curb_test.vvp: rtl/curb_test.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: all check-schematics
	tclsh tests/logic/run.tcl

# whole macro from power-up at the typical corner
tt: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

# clocks stopped for 3 us under reset at 50 uA, too long for CI
clockloss: all
	signoff sim sweeps/curb_sweeps.toml clockloss --corner tt

clean:
	rm -rf build
