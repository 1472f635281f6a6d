PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'
CONFIG := signoff/clkgen.toml
LOOP_RUN := build/signoff/clkgen.sim.loop/spec/loop/tt

CELLS := $(patsubst cells/%.sch,build/%.spice,$(wildcard cells/*.sch))

.PHONY: all cells unit test loop corners behavioural plots clean

all: cells

cells: $(CELLS)

# xschem wants a per-user folder even in batch mode
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# outbuf's flip-flops and latches are leaf cells of their own, so their symbols keep them out of its netlist
build/outbuf.spice: cells/tspc_dff.sym cells/tg_latch.sym

unit:
	$(PYTHON) -m pytest -q tests

test: cells unit
	signoff run $(CONFIG)

loop: cells
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) model/plots.py lock $(LOOP_RUN) doc/plots/lock_transient.png

# the model's measured parameters, which the logic bench reads; the rows are judged by
# signoff run, so a row missed here (jitter, judged at slow only) does not stop the copy
corners: cells
	-signoff sim $(CONFIG) model --corner tt,slow,fast
	for corner in tt slow fast; do cp build/signoff/clkgen.sim.model/spec/model/$$corner/$$corner.json model/corners/; done

behavioural:
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

clean:
	rm -rf build
