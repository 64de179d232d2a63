XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := clugain_stage1 clugain_stage2 clugain_cmfb1 clugain_cmfb2 clugain_bias clugain_dcoc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists model sim test rules signoff plots curves curves-runs curves-plots datasheet-table layout layout-png rc-check density-check crossings hd3-sweep rtl-sim flow dec-netlist clean

all: netlists

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

# Each xschem run keeps its undo store in memory, so parallel runs do not trip over each other.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

model: build/model/clugain.osdi

build/model/clugain.osdi: model/clugain.va
	@mkdir -p $(@D)
	openvaf $< -o $@

sim: netlists layout
	signoff sim signoff/clugain.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# Every drawn block is checked, and the target fails after the last one if any missed.
DRAWN := clugain_stage1

rules: $(DRAWN:%=build/layout/%.gds)
	@failed=; for block in $(DRAWN); do \
		$(KLAYOUT_PYTHON) layout/rule_check.py build/layout/$$block.gds --cell $$block || failed="$$failed $$block"; \
	done; \
	if [ -n "$$failed" ]; then echo "rules failed:$$failed"; exit 1; fi

signoff: netlists layout model flow
	signoff run signoff/clugain.toml
	signoff run signoff/clugain_stage1.toml

# the crossings beyond the locked corners, run once and recorded in doc/design_notes.rst
crossings: netlists layout
	signoff run crossings/clugain_crossings.toml

# the channel's gain steps and the drawn stage's own steps with its wiring resistance extracted
# too, at every locked corner (not run in CI)
rc-check: netlists layout
	signoff sim layout/clugain_rc.toml gain -j 2
	signoff run layout/clugain_stage1_rc.toml -j 2

# the kit's density rules on the drawn stage, which it misses without the chip's fill (not run in CI)
density-check: layout
	signoff run layout/clugain_stage1_density.toml --only drc

# the gain decoder: Icarus testbench, stock OpenROAD flow, routed netlist for the channel
rtl-sim:
	$(PYTHON) -m measure.logic --work build/logic

flow:
	flow/run.sh

dec-netlist: flow
	cp build/flow/clugain_dec.spice netlist/clugain_dec.spice

layout: build/layout/clugain_stage1.gds

# Magic would load a stale .mag of the same name and paint over it, so each run starts from an
# empty folder. Magic exits 0 even after a script error, and the GDS is written last, which
# makes it the proof of a full run. The kit's generators clamp a size they refuse and say so
# only in a line of the log ("Capacitor width must be <= 30.0"), so such a line fails too.
build/layout/clugain_stage1.gds: layout/clugain_stage1.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/magic_stage1.log 2>&1
	@if grep -q '^Error' build/magic_stage1.log || [ ! -s $@ ]; then \
		grep '^Error' build/magic_stage1.log; echo "$@ not written; see build/magic_stage1.log"; rm -f $@; exit 1; fi
	@if grep -qi 'must be' build/magic_stage1.log; then \
		grep -i 'must be' build/magic_stage1.log; echo "a device generator refused a size; see build/magic_stage1.log"; rm -f $@; exit 1; fi

layout-png: doc/clugain_stage1_layout.png

doc/clugain_stage1_layout.png: build/layout/clugain_stage1.gds layout/render_png.py
	$(KLAYOUT_PYTHON) layout/render_png.py $< $@ 1200

# the model's HD3 over code and level at tt and the worst HD3 corner, checked against transistors
hd3-sweep: netlists layout model
	$(PYTHON) -m model.hd3_sweep --corners tt,ss_hot_rbcs --vdd 1.08

# from the last signoff run
plots:
	$(PYTHON) -m curves.plot_response build/signoff/clugain/spec/bandwidth doc/response.png \
		--source "stage 1 extracted, other blocks schematic"

# the datasheet's curves, from runs of their own; the mismatch runs take the longest
CURVES_RUN := signoff run curves/clugain_curves.toml -j 4
CMFB_RUN := signoff sim signoff/clugain.toml cmfb --samples 0 -j 4
STARTUP_RUN := signoff sim signoff/clugain.toml startup --corner ss_cold -j 4
MISMATCH_RUN := signoff sim signoff/clugain.toml mismatch --corner tt,ss_hot,ss_hot_rbcs --samples 300 -j 4
RESIDUAL_RUN := signoff sim signoff/clugain.toml dcoc_offset --corner tt,ss_hot --samples 300 -j 4
PLOT := $(PYTHON) -m curves.plot_curves

curves: curves-runs
	$(MAKE) curves-plots

curves-runs: netlists layout
	$(CURVES_RUN)
	$(CMFB_RUN)
	$(STARTUP_RUN)
	$(MISMATCH_RUN)
	$(RESIDUAL_RUN)

curves-plots:
	$(PLOT) response build/signoff/clugain_curves/spec/response doc/curves_gain.png \
		--corners tt,ss_hot --command "$(CURVES_RUN)"
	$(PLOT) noise build/signoff/clugain_curves/spec/noise doc/curves_noise.png \
		--corners tt,ss_hot --command "$(CURVES_RUN)"
	$(PLOT) loops build/signoff/clugain.sim.cmfb/spec/cmfb doc/curves_cmfb.png --command "$(CMFB_RUN)"
	$(PLOT) startup build/signoff/clugain.sim.startup/spec/startup doc/curves_startup.png \
		--corner ss_cold --command "$(STARTUP_RUN)"
	$(PLOT) mismatch build/signoff/clugain.sim.mismatch/spec/mismatch doc/curves_mismatch.png \
		--corners tt,ss_hot,ss_hot_rbcs --samples 300 --command "$(MISMATCH_RUN)"
	$(PLOT) residual build/signoff/clugain.sim.dcoc_offset/spec/dcoc_offset doc/curves_residual.png \
		--corners tt,ss_hot --samples 300 --command "$(RESIDUAL_RUN)"

# typed into doc/datasheet.md and README.md from the last whole runs of both configurations in signoff/
datasheet-table:
	$(PYTHON) -m curves.datasheet_table --splice doc/datasheet.md --splice README.md

clean:
	rm -rf build spec
