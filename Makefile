PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'
CONFIG := signoff/clkgen.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
LOOP_RUN := build/signoff/clkgen.sim.loop/spec/loop/tt

CELLS := $(patsubst cells/%.sch,build/%.spice,$(wildcard cells/*.sch))

# every bench script and signoff's commands run the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cells venv sw unit test layout layout_plot loop lor-return corners crossings behavioural power clean

all: cells venv sw

cells: $(CELLS)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# xschem wants a per-user folder even in batch mode
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# outbuf's flip-flops and latches are leaf cells of their own, so their symbols keep them out of its netlist
build/outbuf.spice: cells/tspc_dff.sym cells/tg_latch.sym

# magic reads stdin after a failed script, so it gets none, and a run that stops early leaves no layout
layout: build/presc45.gds

build/presc45.gds: layout/presc45.tcl
	@mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/presc45_layout.log 2>&1
	@test -s $@ || { tail -20 build/presc45_layout.log; echo "magic wrote no $@"; exit 1; }

layout_plot: build/presc45.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/presc45_layout.png

# the bring-up code, loaded by its tests through ctypes
sw: build/sw/libclkgen.so

build/sw/libclkgen.so: sw/clkgen.c sw/clkgen.h
	@mkdir -p build/sw
	g++ -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ sw/clkgen.c

unit: venv sw
	$(PYTHON) -m pytest -q tests

test: cells unit layout
	signoff run $(CONFIG)
	signoff run signoff/presc45.toml

loop: cells venv layout
	SPICE_WORKERS=6 signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) model/plots.py lock $(LOOP_RUN) doc/plots/lock_transient.png

# the reference back after the loss of reference, outside CI
lor-return: cells venv
	LOR_RETURN=1 signoff sim $(CONFIG) lor --corner tt --out build/signoff/lor_return

# the model's measured parameters, which the logic bench reads; MODEL_DRIFT=1 adds the ring's
# runs at the other temperatures, for the drift held and the window ends that the bring-up
# cases read, which CI leaves out; signoff sim judges the locked jitter row at tt and fast too,
# where the bench makes no estimate and the row reads as not measured, so its exit status does
# not stop the copy
corners: cells venv layout
	-MODEL_DRIFT=1 SPICE_WORKERS=2 signoff sim $(CONFIG) model --corner tt,slow,fast
	for corner in tt slow fast; do cp build/signoff/clkgen.sim.model/spec/model/$$corner/$$corner.json model/corners/; done

# each block's shortest bench at the crossings that the sign-off corners leave out, which
# benches/crossings.toml names; every figure and row line is kept in build/crossings/rows.txt,
# misses included. pfdcp runs without mismatch, so its row is not judged and its figures are kept
# instead. The lor bench starts from the corner file that the model bench writes at the same
# crossing, and at the crossings in CROSSING_LOGIC the logic's lock cases read that file too. The
# start bench, from power-on under the logic, runs at slow_cold alone.
# A job runs one ngspice at a time, so CROSSING_JOBS is the number of cores taken.
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low fast_hot_high slow_passives_low fast_passives_high
CROSSING_BENCHES := vco vco_entry div_1150mhz pfdcp outbuf pwd presc45
CROSSING_START := slow_cold
CROSSING_LOGIC := fast_hot_high
CROSSING_JOBS ?= 2

define CROSSING_JOB
bench=$$1; corner=$$2; out=build/crossings/$$bench-$$corner
case $$bench in
  presc45)
    signoff sim -j 1 benches/presc45_crossings.toml presc45 --corner $$corner --out $$out > $$out.log 2>&1 ;;
  lor)
    model=build/crossings/model-$$corner
    signoff sim -j 1 $(CROSSING_CONFIG) model --corner $$corner --out $$model > $$model.log 2>&1
    cp $$model/spec/model/$$corner/$$corner.json build/crossings/corners/ 2> /dev/null
    case " $(CROSSING_LOGIC) " in
      *" $$corner "*)
        logic=build/crossings/logic_lock-$$corner
        CORNER_FILES=build/crossings/corners signoff sim -j 1 $(CROSSING_CONFIG) logic_lock --corner $$corner --out $$logic > $$logic.log 2>&1 ;;
    esac
    CORNER_FILES=build/crossings/corners signoff sim -j 1 $(CROSSING_CONFIG) lor --corner $$corner --out $$out > $$out.log 2>&1 ;;
  *)
    signoff sim -j 1 $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 --out $$out > $$out.log 2>&1 ;;
esac
true
endef
export CROSSING_JOB

crossings: cells venv sw layout
	@rm -rf build/crossings
	@mkdir -p build/crossings/corners
	@{ for corner in $(CROSSING_START); do echo start $$corner; done; \
	  for corner in $(CROSSING_CORNERS); do \
	    echo lor $$corner; \
	    for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; \
	  done; } | SPICE_WORKERS=1 xargs -P $(CROSSING_JOBS) -L 1 sh -c "$$CROSSING_JOB" job
	@for log in build/crossings/*.log; do \
	  name=$$(basename $$log .log); \
	  grep -H -e '^row ' -e "^$${name%%-*} $${name#*-}" $$log \
	    || echo "$$log: no figure or row line, $$(tail -n 2 $$log | head -n 1)"; \
	done | tee build/crossings/rows.txt

# supply power by block in the locked loop at tt, outside CI, on the prescaler's schematic
power: cells
	@mkdir -p build/power
	ngspice -D ngbehavior=hsa -b benches/power.sp > build/power/power.log 2>&1 || { tail -20 build/power/power.log; exit 1; }
	@! grep -i 'timestep too small\|singular\|aborted' build/power/power.log
	@test $$(grep -c '^power_.*_mw = ' build/power/power.log) -eq 10 || { tail -20 build/power/power.log; echo "power.sp printed no full split"; exit 1; }
	@grep '^power_\|^final_phase_error_ps\|^divider_first_edge\|^Total analysis time' build/power/power.log

behavioural:
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

clean:
	rm -rf build
