# gyrosar: 10-bit 500 kS/s differential SAR ADC on SKY130.
#   make            netlists, the controller for d_cosim, then the eight DC levels converted at tt
#   make test       the project's tests and the sign-off run (what CI runs)
#   make netlists   xschem leaf cells -> build/xschem/NAME.spice

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
BUILD      := build
CELLS      := bias ota2 cdac bpsw topsw vcm comp dinv
SCH        := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS   := $(SCH:xschem/%.sch=$(BUILD)/xschem/%.spice)
# xschem wants a writable HOME with a .xschem folder; CI runs with an empty HOME
XHOME      := $(abspath $(BUILD)/xhome)

.PHONY: all netlists rtl levels test comp-bench bpsw-bench dr6-wait4 clean

# the main job: netlists, the controller, then the eight DC levels converted at tt (codes printed)
all: netlists rtl levels

levels: netlists rtl
	signoff sim signoff/gyrosar.toml dc --corner tt --at level=1,2,3,4,5,6,7,8

# what CI runs: unit tests, the build, signoff run on each configuration, the pending list
test:
	python3 tests/run.py

# design benches (no binding row), one corner each; their figures are recorded in docs/review.md
comp-bench: netlists
	signoff sim signoff/gyrosar.toml comp --corner ss_cold

bpsw-bench: netlists
	signoff sim signoff/gyrosar.toml bpsw --corner ss_cold

# DR6 design run: the wake bench at ss_cold on a copy whose controller has WAIT cut to 4 cycles.
# It is meant to print a later wake_us than the product (or no figure) when the cut leaves the first
# codes wrong; with a matched comparator it printed 3.809 us, every code right (listed miss dr6_wait_cut)
dr6-wait4: netlists rtl
	rm -rf $(BUILD)/dr6 && mkdir -p $(BUILD)/dr6/build
	cp -r signoff benches spice $(BUILD)/dr6/
	cp -r $(BUILD)/xschem $(BUILD)/rtl $(BUILD)/dr6/build/
	sed -i 's#build/rtl/sar_ctrl.vvp#build/rtl/sar_ctrl_wait4.vvp#' $(BUILD)/dr6/spice/gyrosar.spice
	grep -q sar_ctrl_wait4.vvp $(BUILD)/dr6/spice/gyrosar.spice
	cd $(BUILD)/dr6 && signoff sim signoff/gyrosar.toml wake --corner ss_cold

# the controller for ngspice's d_cosim (Icarus): WAIT as set in rtl/sar_ctrl.sv, and a copy with
# WAIT cut to 4 cycles for the design run that shows the wake bench times a correct code (DR6)
rtl: $(BUILD)/rtl/sar_ctrl.vvp $(BUILD)/rtl/sar_ctrl_wait4.vvp

$(BUILD)/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_ng.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
	@test -s $@

$(BUILD)/rtl/sar_ctrl_wait4.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_ng.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Psar_ctrl_ng.WAIT=4 -o $@ $^
	@test -s $@

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $< >$(@:.spice=.log) 2>&1 || { cat $(@:.spice=.log); exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

clean:
	rm -rf $(BUILD)
