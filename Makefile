# CURB build
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/curb.toml

CELLS := $(basename $(notdir $(wildcard xschem/curb_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl test tt signoff clockloss clean
all: netlist rtl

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

test: all
	tclsh tests/logic/run.tcl

# whole macro from power-up at the typical corner
tt: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
