XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := clugain_stage1 clugain_stage2 clugain_cmfb1 clugain_cmfb2 clugain_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists sim test signoff plots clean

all: netlists

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

# Each xschem run keeps its undo store in memory, so parallel runs do not trip over each other.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

sim: netlists
	signoff sim signoff/clugain.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/clugain.toml

# from the last signoff run
plots:
	$(PYTHON) -m measure.plot_response build/signoff/clugain/spec/bandwidth doc/response.png

clean:
	rm -rf build spec
