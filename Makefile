PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias error_amp gate_driver pass_slice sense_slice gate_filter wake_hold gate_window sense_servo cascode_bias vb_precharge dc_removal injector_input injector_sink injector_output injector_replica injector pg_comparator enable divider bleeder
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/moire_rail.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := sense_slice gate_driver injector

.PHONY: all netlists layout layout-plots plots sequencer sequencer-test flow check signoff signoff-core test demo crossings yield clean

all: netlists layout sequencer

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so each one is checked for its subckt line and
# for instances whose symbol was not found. The kit's xschemrc sets the library path, so the
# project's own folder is appended after it is read.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
		-o $(abspath $(@D)) -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; cat build/netlist/$*.log; exit 1; }
	@! grep 'IS MISSING' $@ || { rm $@; exit 1; }

# the injector's netlist holds the subcircuits of its leaves too
INJECTOR_LEAVES := input sink output replica
build/netlist/injector.spice: $(foreach leaf,$(INJECTOR_LEAVES),xschem/injector_$(leaf).sch xschem/injector_$(leaf).sym)

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic leaves a script error in its log and still exits 0, so the recipe removes the old GDS and looks for both
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@! grep -q '^Error' build/layout/$*.log || { grep '^Error' build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; exit 1; }

signoff-core: all
	signoff run signoff/moire_rail_core.toml

# the committed pictures in doc/layout come from this target
layout-plots: layout
	klayout -b -r layout/plot.py -rd cells="$(LAYOUTS)"

# the committed plots in doc/plots come from this target, drawn from the folders that signoff wrote.
# Set PLOT_COMMIT to the commit of those runs when HEAD has moved since.
PLOT_RUNS ?= build/signoff/moire_rail
PLOT_COMMIT ?= $(shell git describe --always --dirty --exclude '*' --abbrev=12)
PLOT_FLAGS ?=

plots:
	$(PYTHON) -m plots.plot --run $(PLOT_COMMIT) $(PLOT_FLAGS) $(PLOT_RUNS)

sequencer: build/seq/sequencer.vvp

# sequencer.sv takes its timescale from the file before it
build/seq/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

build/seq/short_test.vvp: tests/sequencer/short_test.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

sequencer-test: build/seq/short_test.vvp
	vvp -n $<

# the stock OpenROAD flow on the sequencer, into build/flow
flow:
	flow/run

# the same script as the sequencer command bench, run into build/sequencer
.PHONY: sequencer-bench
sequencer-bench:
	$(PYTHON) benches/sequencer/run.py

check: all sequencer-test
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/moire_rail_core.toml

test: signoff
	$(MAKE) check

# single runs at typical that print their figures whether or not a row is met
demo: all
	$(PYTHON) -m demo

clean:
	rm -rf build

# once-only crossings run, outside CI; its results are recorded in doc/crossings.rst
CROSSINGS := ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_lowvin

crossings: all
	$(MAKE) -j4 $(CROSSINGS:%=crossings-%)

crossings-%:
	crossings/run $* > build/crossings.$*.txt

# long mismatch yield of the cancellation on the model, outside CI; recorded in doc/yield.rst
YIELD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

yield: all
	@for corner in $(YIELD_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/yield/$$corner || exit 1; \
	done
	$(PYTHON) -m model.cancellation_yield --draws 10000 --seed 1 $(YIELD_CORNERS:%=build/yield/%) \
		| tee build/yield/yield.txt
