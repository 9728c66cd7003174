# Esstash build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := rat_bit precharge sense_amp write_driver in_latch row_decoder ckpt_driver timing
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout plots rtl cases sim split-sweep controller flow model patterns test pytest signoff clean

all: netlists layout rtl

netlists: $(NETLISTS)

# xschem needs a writable $HOME/.xschem, and undo in memory so parallel runs do not collide
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $< > $@.log 2>&1
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbols"; rm -f $@; exit 1; fi
	@test -s $@

# each cell is drawn in a folder of its own, because Magic's generated subcells
# must not meet a stale .mag of another run
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$*.d && mkdir -p build/layout/$*.d
	cd build/layout/$*.d && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > ../$*.log 2>&1
	@test -s build/layout/$*.d/$*.gds || { echo "$@: Magic wrote no GDS, see build/layout/$*.log"; exit 1; }
	cp build/layout/$*.d/$*.gds $@

# layout pictures for the datasheet; PYTHON_EXE is a Python with the klayout module
plots: layout
	$(PYTHON_EXE) layout/plot.py

rtl: build/rtl/pattern_top.vvp

build/rtl/pattern_top.vvp: rtl/pattern_top.sv rtl/esstash_ctrl.sv tests/cases/pattern_stim.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I tests/cases -o $@ rtl/pattern_top.sv rtl/esstash_ctrl.sv

cases:
	$(PYTHON) tests/gen_pattern.py

sim: all
	signoff sim signoff/esstash.toml pattern --corner tt

# the split bench with its ripple edge in 0.1 ns steps across the window, at one corner
CORNER ?= ss
RIPPLE := --at ripple_vpp=0.12 --at ripple_mhz=200 --at ripple_edge_ns=0.2 --at supply_ohm=0.5
split-sweep: all
	signoff sim signoff/esstash.toml split --corner $(CORNER) $(RIPPLE) --at ripple_step_ns=0.1 --out build/split-sweep-$(CORNER)

# the controller's cocotb bench and reset test, and its OpenROAD flow into build/flow
controller:
	$(PYTHON) rtl/tb/run_controller.py

flow:
	flow/run.sh

# the model at tt, then a million rename-stage accesses with its error probability
model: all
	signoff sim signoff/esstash.toml model --corner tt

patterns:
	$(PYTHON) model/patterns.py --characterisation build/signoff/esstash.sim.model/spec/model/tt/characterisation.json

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(RUN_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
