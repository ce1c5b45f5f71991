# CAUDA build, simulation and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(wildcard cells/*.sch))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam match function compress overdrive noise supply units switchover tempco bdcell boost bias ind model

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LEAVES := $(patsubst layout/%.tcl,%,$(filter-out layout/core.tcl,$(wildcard layout/*.tcl)))
LAYOUTS := $(LEAVES:%=build/layout/%.gds) $(if $(wildcard layout/core.tcl),build/layout/core.gds)

all: netlist layout model
netlist: $(NETLISTS)
layout: $(LAYOUTS)

# Kit devices: the fixed npn13G2 and the PCells that every leaf places
build/layout/devices.gds: layout/devices.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) python3 layout/devices.py $@

# Each leaf reads the devices readonly and writes its own GDS
build/layout/%.gds: layout/%.tcl build/layout/devices.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< >$*.log 2>&1 </dev/null \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/layout/$*.log; exit 1; }

# The core places every leaf
build/layout/core.gds: $(LEAVES:%=build/layout/%.gds)

# Behavioural model, compiled for ngspice
model: build/model/cauda.osdi
build/model/cauda.osdi: model/cauda.va
	@mkdir -p build/model
	openvaf $< -o $@

# Picture of the drawn core for the datasheet
picture: doc/core_layout.png
doc/core_layout.png: build/layout/core.gds layout/picture.py
	python3 layout/picture.py $< $@

# xschem finds each cell's own symbol (its port order) beside the schematic.
# It needs ~/.xschem, and memory undo so that parallel runs do not collide.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\**\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }

# Install the Python packages that the measurements and plots import
PYTHON_STAMP := build/python-packages.stamp
$(PYTHON_STAMP): requirements.txt
	@mkdir -p build
	python3 -m pip install -q --no-cache-dir --root-user-action=ignore -r requirements.txt
	@touch $@
setup: $(PYTHON_STAMP)

# Run every bench at typical side by side, then write the results table of
# the README and the datasheet plots
JOBS ?= $(shell nproc)
sim: setup netlist layout model
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim signoff/cauda.toml {} --corner tt >build/sim.{}.log 2>&1 \
	   && echo "sim: {} at tt done" || { echo "sim: {} failed, see build/sim.{}.log"; exit 255; }'
	python3 -m meas.table signoff/cauda.toml build/signoff README.md
	python3 -m meas.plot build/signoff doc

# Run the main benches at every corner without mismatch on the schematic
# and on the extracted netlists, and tabulate both for the documents
COMPARE_BENCHES := sparam compress supply tempco noise switchover
compare: setup netlist layout model
	@for netlist in schematic extracted; do for bench in $(COMPARE_BENCHES); do \
	  echo "$$netlist $$bench"; done; done | xargs -P 2 -L 1 sh -c \
	  'flag=$$( [ $$0 = schematic ] && echo --schematic ); \
	   signoff sim signoff/cauda.toml $$1 --samples 0 $$flag --out build/signoff/$$0.$$1 \
	     >build/compare.$$0.$$1.log 2>&1 \
	   && echo "compare: $$1 on the $$0 done" || { echo "compare: $$1 on the $$0 failed"; exit 255; }'
	python3 -m meas.compare signoff/cauda.toml build/signoff doc/layout_figures.inc

# Run the shortest benches and the overdrive bench once at the corner
# crossings outside CI, side by side
CROSSINGS := fast_hot slow_fastpass fast_slowpass
CROSSING_BENCHES := sparam supply overdrive bdcell boost bias
crossings: setup netlist layout model
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	     --out build/signoff/crossings.$$0.$$1 >build/crossings.$$0.$$1.log 2>&1 \
	   && echo "crossings: $$0 at $$1 done" || { echo "crossings: $$0 at $$1 failed, see build/crossings.$$0.$$1.log"; exit 255; }'

# Run the bench and corner pairs read from the input, three at once and
# without mismatch, each into build/signoff/corners.BENCH.CORNER
CORNERS := tt slow_cold slow_hot fast_cold
CORNER_RUNS := xargs -P 3 -L 1 sh -c \
  'signoff sim signoff/cauda.toml $$0 --corner $$1 --samples 0 --out build/signoff/corners.$$0.$$1 \
     >build/corners.$$0.$$1.log 2>&1 \
   && echo "corners: $$0 at $$1 done" || { echo "corners: $$0 at $$1 failed, see build/corners.$$0.$$1.log"; exit 255; }'

# Touchstone files of the extracted core at every corner in both directions
touchstone: setup netlist layout model
	@for corner in $(CORNERS); do echo sparam $$corner; done | $(CORNER_RUNS)
	@mkdir -p build/touchstone
	@for corner in $(CORNERS); do for direction in fwd rev; do \
	  file=build/touchstone/cauda_$${corner}_$$direction.s2p; \
	  cp build/signoff/corners.sparam.$$corner/spec/sparam/$$corner/sparam_$$direction.s2p $$file \
	    && echo "touchstone: wrote $$file" || exit 1; \
	done; done

# Plot the S-parameters of the same runs, the noise band at every corner and
# the switchover at typical for the datasheet
plots: touchstone
	@{ echo switchover tt; for corner in $(CORNERS); do echo noise $$corner; done; } | $(CORNER_RUNS)
	python3 -m meas.plot build/signoff doc sparam_corners noise_corners switchover_tt

# Fit the model at typical, then sweep its compression over the band
sweep: setup netlist layout model
	signoff sim signoff/cauda.toml model --corner tt --samples 0 --out build/signoff/sweep.model \
	  >build/sweep.model.log 2>&1 || { tail -5 build/sweep.model.log; exit 1; }
	python3 -m model.sweep build/signoff/sweep.model/spec/model/tt doc/model_sweep.inc \
	  doc/model_sweep.png --jobs $(JOBS)

# Run the model bench at every corner and tabulate its agreement
model-table: setup netlist layout model
	signoff sim signoff/cauda.toml model --samples 0 --out build/signoff/table.model \
	  >build/table.model.log 2>&1 || { tail -5 build/table.model.log; exit 1; }
	python3 -m model.figures build/signoff/table.model/spec/model doc/model_figures.inc

# Tabulate every row of the last signoff run of cauda.toml (make check)
rows:
	python3 -m meas.rows signoff/cauda.toml build/signoff/cauda/spec/values.csv \
	  "signoff run signoff/cauda.toml" doc/rows.inc

# Extract the core with wiring resistance and print each inductor node's
# riser resistance, pin to the devices it feeds, then extract the leaves
# the same way and print each capacitor plate's stack to its line pin, each
# coupling capacitor's path to its bases and each emitter's landing
RC_LEAVES := bdcell boost bias
risers: setup netlist layout
	signoff extract signoff/core.toml core
	python3 layout/risers.py build/extracted/core.spice
	signoff extract layout/rc.toml $(RC_LEAVES)
	python3 layout/stacks.py $(foreach leaf,$(RC_LEAVES),$(leaf) build/extracted/$(leaf).spice)

# Unit tests, then every sign-off configuration in full
test: setup netlist layout model
	python3 -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	  echo "check: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "check: pending items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build


.PHONY: all setup netlist layout model picture sim sweep model-table rows compare crossings touchstone plots risers test check clean
