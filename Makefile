# CURB build
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/curb.toml

CELLS := $(basename $(notdir $(wildcard xschem/curb_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics check-schematics netlist rtl test tt signoff clockloss clean
all: netlist rtl layout gates

# the regular arrays (divider and flycap) are typed out from their descriptions in xschem/gen
schematics:
	tclsh xschem/gen/generate.tcl

check-schematics:
	@rm -rf build/schcheck && mkdir -p build/schcheck
	@cp -r xschem build/schcheck/
	@tclsh build/schcheck/xschem/gen/generate.tcl >/dev/null
	@diff -r -q xschem build/schcheck/xschem >/dev/null || \
	  { echo "array schematics differ from their descriptions, run make schematics"; exit 1; }
	@echo "array schematics match their descriptions"

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is removed first and checked after
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >/dev/null
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Icarus image that d_cosim loads, with the kit's model of the clock gate
# The kit's models are read as libraries, and their specify blocks draw a page of warnings that
# goes to a log.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_LIBRARIES := -l $(CELL_VERILOG)/sg13g2_stdcell.v -l $(CELL_VERILOG)/sg13g2_udp.v
rtl: build/rtl/curb_test.vvp build/rtl/curb_test_running.vvp build/spice/curb_logic_running.spice

build/rtl/curb_test.vvp: rtl/curb_test.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(CELL_LIBRARIES) $< > build/rtl/iverilog.log 2>&1 || \
	  { cat build/rtl/iverilog.log; rm -f $@; exit 1; }

# the same logic started from the running state, for the clock-loss bench
build/rtl/curb_test_running.vvp: rtl/curb_test.sv benches/clockloss/running.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s curb_test_running -o $@ $(CELL_LIBRARIES) $^ > build/rtl/iverilog_running.log 2>&1 || \
	  { cat build/rtl/iverilog_running.log; rm -f $@; exit 1; }

build/spice/curb_logic_running.spice: spice/curb_logic.spice
	@mkdir -p build/spice
	sed 's|/build/rtl/curb_test\.vvp|/build/rtl/curb_test_running.vvp|' $< > $@
	@grep -q curb_test_running.vvp $@ || { echo "no image path to swap in $<"; rm -f $@; exit 1; }

test: all check-schematics
	tclsh tests/schematics/run.tcl
	tclsh tests/logic/run.tcl
	tclsh tests/flow/run.tcl
	$(MAKE) --no-print-directory test-meas
	$(MAKE) --no-print-directory test-model
	$(MAKE) --no-print-directory test-rules
	$(MAKE) --no-print-directory rules

# stress, droop, load, PGOOD trip and noise measurements against known signals
.PHONY: test-meas
test-meas: netlist
	tclsh tests/meas/run.tcl
	tclsh tests/load/run.tcl
	tclsh tests/pgood/run.tcl
	tclsh tests/noise/run.tcl

# model fit against known answers, and the model's own equations in Icarus
.PHONY: test-model
test-model:
	tclsh tests/model/run.tcl

# test logic through the stock flow, and its routed netlist on the kit's cells
FLOW_RESULTS := build/flow/results/ihp-sg13g2/curb_test/base
FLOW_SOURCES := rtl/curb_test.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.PHONY: flow gates
flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	tclsh flow/run.tcl build/flow || { rm -f $@; exit 1; }

gates: build/flow/curb_test_gates.spice

build/flow/curb_test_gates.spice: $(FLOW_RESULTS)/6_final.v flow/gates.tcl
	tclsh flow/gates.tcl $< $(CELL_SPICE) $@

# whole macro from power-up at the typical corner
tt: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

# datasheet curves from load, start-up and PGOOD runs, outside CI
.PHONY: curves
curves: all
	tclsh doc/curves.tcl

# clocks stopped for 3 us under reset at 50 uA, too long for CI
clockloss: all
	signoff sim sweeps/curb_sweeps.toml clockloss --corner tt

clean:
	rm -rf build

# pump core and flying capacitors, drawn with the kit's KLayout PCells
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout layout-png
layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/curb_core.py
	@test -s build/gds/curb_pump_core.gds && test -s build/gds/curb_flycap.gds || \
	  { echo "layout left no GDS"; exit 1; }

layout-png: layout
	$(KLAYOUT_ENV) klayout -zz -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	  -r layout/core_png.py

# own checks of LU.b and the wide-metal spacing rules on the drawn cells
RULE_CELLS := curb_pump_core curb_flycap
RULE_ENV := PDK_ROOT=$(PDK_ROOT)
RULE_PYTHON := $${PYTHON_EXE:-python3}
.PHONY: rules test-rules
rules:
	@missing=""; for cell in $(RULE_CELLS); do \
	  test -f build/gds/$$cell.gds || missing="$$missing build/gds/$$cell.gds"; done; \
	  if [ -n "$$missing" ]; then echo "drawn cells missing:$$missing (make layout draws them)"; exit 1; fi
	@status=0; for cell in $(RULE_CELLS); do for script in latchup wide_metal; do \
	  $(RULE_ENV) $(RULE_PYTHON) rules/$$script.py build/gds/$$cell.gds $$cell || status=1; done; done; \
	  exit $$status

test-rules:
	$(RULE_ENV) tclsh tests/rules/run.tcl

# block benches at the crossings of the ranges, and a mismatch run of the load bench, outside CI
CROSSINGS := slow_hot fast_hot_low fast_cold_high slow_passives_fast fast_passives_slow
CROSSING_BENCHES := core load startup restart pgood
.PHONY: crossings
crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  ( signoff sim sweeps/curb_crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 \
	      --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	    echo "exit status $$?" >> build/crossings/$$corner.log ) & \
	done; \
	( signoff sim $(CONFIG) load --corner slow --samples 8 -j 4 --out build/crossings/mismatch \
	    > build/crossings/mismatch.log 2>&1; \
	  echo "exit status $$?" >> build/crossings/mismatch.log ) & \
	wait
	@grep -h '^row \|^load slow mismatch' build/crossings/*.log | tee build/crossings/summary.txt
	@! grep -q 'missed\|exit status [1-9]' build/crossings/*.log
