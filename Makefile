# gyrosar: build, benches and sign-off

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
BUILD      := build
CELLS      := bias ota2 cdac bpph bpsw topsw vcm comp dinv
SCH        := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS   := $(SCH:xschem/%.sch=$(BUILD)/xschem/%.spice)
# xschem wants a writable HOME with a .xschem folder; CI runs with an empty HOME
XHOME      := $(abspath $(BUILD)/xhome)

.PHONY: all netlists rtl layout layout-png levels test comp-bench bpsw-bench cdac-bench refsettle-bench bufloop-regions \
        crossings dr6-wait4 model-bench model-linearity plots flow clean

# the main job: netlists, the controller, the drawn core, then the eight DC levels at tt
all: netlists rtl layout levels

# eight whole-circuit runs of 5.9 us, nominal only (--samples 0: dc_mismatch's samples are CI's);
# a run takes 1.5 to 3.5 CPU-minutes on the machines seen so far, nproc of them side by side
levels: netlists rtl layout
	@n=$$(nproc); w=$$(( (8 + n - 1) / n )); t0=$$(date +%s); \
	echo "make: converting the eight DC levels at tt, whole circuit on transistors: 8 runs, $$n at a time,"; \
	echo "      $$w wave(s) of 1.5 to 3.5 min: about $$(( w * 3 / 2 )) to $$(( w * 7 / 2 )) min on this machine;"; \
	echo "      each code is printed when its run ends"; \
	( while sleep 60; do echo "make: $$(( ($$(date +%s) - t0) / 60 )) min, still converting"; done ) & tick=$$!; \
	signoff sim signoff/gyrosar.toml dc --corner tt --at level=1,2,3,4,5,6,7,8 --samples 0 -j $$n; rc=$$?; \
	kill $$tick; \
	echo "make: the eight levels took $$(( $$(date +%s) - t0 )) s on this machine ($$n cores)"; exit $$rc

# what CI runs: unit tests, the build, signoff run on each configuration, the pending list
test:
	python3 tests/run.py

# design benches (no binding row); their figures are recorded in doc/design_review.rst
comp-bench: netlists
	signoff sim signoff/gyrosar.toml comp --corner ss_cold

bpsw-bench: netlists
	signoff sim signoff/gyrosar.toml bpsw --corner ss_cold,ff_hot --out $(BUILD)/bpsw-bench

cdac-bench: netlists
	signoff sim signoff/gyrosar.toml cdac --corner tt,ss_cold,ff_hot --out $(BUILD)/cdac-bench

# DR7: VREFBUF error 125 ns after the worst CDAC steps, at the three corners (row refsettle_err)
refsettle-bench: netlists layout
	signoff sim signoff/gyrosar.toml refsettle --corner tt,ss_cold,ff_hot -j 2 --out $(BUILD)/refsettle-bench

# the controller through the stock OpenROAD flow (build/flow/): violations and worst slack, slow and fast
flow:
	python3 flow/flow.py

# the model bench at the three corners (its block runs, the model's spectrum, its transistor run),
# then INL and DNL of the model over all codes at each corner, from each run's parameters
MODEL_OUT := $(BUILD)/model-bench
model-bench: netlists rtl layout
	signoff sim signoff/gyrosar.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(MODEL_OUT)

model-linearity:
	@test -s $(MODEL_OUT)/spec/model/tt/model_params.txt || { echo "make model-bench first"; exit 1; }
	@for c in tt ss_cold ff_hot; do python3 benches/linearity.py $(MODEL_OUT)/spec/model/$$c || exit 1; done

# the datasheet's curves (doc/*.png) from the last signoff run and the model bench's runs
plots:
	python3 doc/plots.py $(BUILD)/signoff/gyrosar $(MODEL_OUT) $(MISMATCH_OUT)

# the CDAC's mismatch through the model (row enob_mismatch, 10 samples in CI): the mismatch bench on
# 100 fixed-seed samples at ff_hot, then the least and the median enob of them
MISMATCH_OUT := $(BUILD)/mismatch-100
.PHONY: mismatch-100
mismatch-100: netlists rtl layout
	signoff sim signoff/gyrosar.toml mismatch --corner ff_hot --samples 100 -j 2 --out $(MISMATCH_OUT); \
	  python3 benches/mismatch.py summary $(MISMATCH_OUT) 100

# DR4 design run: VDS - VDSAT of ota2's pair, mirror, tail, M6 and M7 at unity gain, each corner;
# on the schematic, whose device names an extracted netlist renumbers
bufloop-regions: netlists
	signoff sim signoff/gyrosar.toml bufregions --corner tt,ss_cold,ff_hot --schematic -j 2 --out $(BUILD)/bufloop-regions

# each block's shortest bench once at the crossings: slow and cold at 1.9 V, fast and hot at 1.7 V,
# and the passives against the transistors (benches/crossings.toml); not run by CI
CROSS := ss_cold_1v9,ff_hot_1v7,ss_cold_rclow,ff_hot_rchigh
crossings: netlists rtl layout
	@for b in startup comp bpsw cdac refsettle; do \
	  echo "crossings: $$b"; \
	  signoff sim benches/crossings.toml $$b --corner $(CROSS) --out $(BUILD)/crossings/$$b || exit 1; \
	done
	@echo "crossings: bufloop at 1 and 5 pF, Rz x0.8 and x1.2"
	signoff sim benches/crossings.toml bufloop --corner $(CROSS) --at cload=1p,5p --at rz=0.8,1.2 \
	  --out $(BUILD)/crossings/bufloop
	@echo "crossings: the first code after a wake at code 700"
	signoff sim benches/crossings.toml first --corner $(CROSS) --at code=700 --out $(BUILD)/crossings/first

# DR6 design run: the wake bench at ss_cold with four fixed-seed mismatch samples (a row of the
# copy's own draws them), so that the trim has an offset to remove, first with the product's WAIT,
# then on the same samples with WAIT cut to 4 cycles. A sample with no wake_us under the cut, where
# the product's WAIT gives one, shows that the bench catches a WAIT that ends too soon; signoff exits
# 1 for a run with no figure, which make lets pass here (a leading '-'). Seed 11: a draw whose
# samples 4 and 7 need trim code 18 at ss_cold (dc at level 8, signoff sim --samples 8 --seed 11)
DR6_SEED := 11
dr6-wait4: netlists rtl layout
	rm -rf $(BUILD)/dr6 && mkdir -p $(BUILD)/dr6/build
	cp -r signoff benches spice $(BUILD)/dr6/
	cp -r $(BUILD)/xschem $(BUILD)/rtl $(BUILD)/layout $(BUILD)/dr6/build/
	printf '\n[[spec]]\nname = "wake_mismatch"\nfigure = "wake.wake_us"\nmax = 6.0\nsamples = 4\n' \
	  >> $(BUILD)/dr6/signoff/gyrosar.toml
	-cd $(BUILD)/dr6 && signoff sim signoff/gyrosar.toml wake --corner ss_cold --samples 4 --seed $(DR6_SEED) --out out-wait24
	sed -i 's#build/rtl/sar_ctrl.vvp#build/rtl/sar_ctrl_wait4.vvp#' $(BUILD)/dr6/spice/gyrosar.spice
	grep -q sar_ctrl_wait4.vvp $(BUILD)/dr6/spice/gyrosar.spice
	-cd $(BUILD)/dr6 && signoff sim signoff/gyrosar.toml wake --corner ss_cold --samples 4 --seed $(DR6_SEED) --out out-wait4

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

# the drawn cells in Magic (layout/core.tcl): build/layout/bias.gds, ota2.gds and cdac.gds, read by
# signoff/core.toml and by the [[cell]] layouts of signoff/gyrosar.toml (Magic's log beside them)
LAYOUT     := $(BUILD)/layout/bias.gds $(BUILD)/layout/ota2.gds $(BUILD)/layout/cdac.gds
PYTHON_EXE ?= python3

layout: $(LAYOUT)

$(LAYOUT) &: layout/core.tcl layout/bias.tcl layout/ota2.tcl layout/cdac.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/core.tcl \
	  </dev/null >$(BUILD)/layout/magic.log 2>&1 || { cat $(BUILD)/layout/magic.log; exit 1; }
	@grep '^layout:' $(BUILD)/layout/magic.log
	@test -s $(BUILD)/layout/bias.gds && test -s $(BUILD)/layout/ota2.gds && test -s $(BUILD)/layout/cdac.gds

# the pictures doc/bias.png, doc/ota2.png and doc/cdac.png, from the GDS (KLayout's Python module)
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/bias.gds doc/bias.png $(BUILD)/layout/ota2.gds doc/ota2.png \
	  $(BUILD)/layout/cdac.gds doc/cdac.png

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $< >$(@:.spice=.log) 2>&1 || { cat $(@:.spice=.log); exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

clean:
	rm -rf $(BUILD)
