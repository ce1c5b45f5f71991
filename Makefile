# CAUDA build, simulation and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(wildcard cells/*.sch))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam match function compress noise supply switchover bdcell boost bias ind

all: netlist
netlist: $(NETLISTS)

# xschem finds each cell's own symbol (its port order) beside the schematic.
# It needs ~/.xschem, and memory undo so that parallel runs do not collide.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\**\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }

# Run every bench at typical, write the results table of the README and
# the datasheet plots
sim: netlist
	@for bench in $(BENCHES); do \
	  echo "sim: $$bench at tt"; \
	  signoff sim signoff/cauda.toml $$bench --corner tt || exit 1; \
	done
	python3 -m meas.table signoff/cauda.toml build/signoff README.md
	python3 -m meas.plot build/signoff doc

# Run the shortest benches once at the corner crossings outside CI
CROSSINGS := fast_hot slow_fastpass fast_slowpass
CROSSING_BENCHES := sparam supply bdcell boost bias
crossings: netlist
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/signoff/crossings.$$bench.$$corner || exit 1; \
	done; done

# Unit tests, then every sign-off configuration in full
test: netlist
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

.PHONY: all netlist sim crossings test check clean
