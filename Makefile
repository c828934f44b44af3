# ------------------------------------------------------------------
# Makefile  build, simulate and sign off Chunorm
# ------------------------------------------------------------------
CELLS   := conveyor core itot rail biasgen mirror buffer
CONFIG  := signoff/chunorm.toml
CONFIGS := signoff/chunorm.toml signoff/core.toml
LAYOUTS := core itot
MAGIC   := magic -dnull -noconsole \
           -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KITLIB  := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
SEED    ?= 7
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist typ corners mc check test signoff gmid sweep-long \
        layout lvs pex merged model datasheet clean

all: netlist

# ==================================================================
# Netlists
# ==================================================================
netlist: $(NETLISTS)

# xschem needs its user folder, and runs that start together share
# the undo buffer unless it is kept in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ==================================================================
# Simulation
# ==================================================================
typ: netlist layout merged
	signoff sim $(CONFIG) steps --corner tt

corners: netlist layout merged model
	signoff run $(CONFIG) --only spec

mc: netlist layout merged
	signoff sim $(CONFIG) mc --corner tt --samples 30 --seed $(SEED)

# The sign-off simulator reads the kit in HSPICE mode, whose binning
# takes W per finger, so the sweep does the same.
gmid:
	@mkdir -p build/gmid
	echo 'set ngbehavior=hsa' > build/gmid/.spiceinit
	for corner in "tt 27" "ss 0" "ff 70"; do \
	  set -- $$corner; \
	  printf '.lib %s %s\n.temp %s\n' $(KITLIB) $$1 $$2 > build/gmid/corner.spice; \
	  (cd build/gmid && ngspice -b $(CURDIR)/benches/gmid.sp > $$1.log 2>&1) || exit 1; \
	  grep -E 'A/sq|n\*UT|pF' build/gmid/$$1.log | sed "s/^/$$1 /"; \
	done

# ==================================================================
# Checks
# ==================================================================
test:
	@mkdir -p build
	tclsh tests/measure.test | tee build/measure.log
	@awk '/Total/ {print "measure: " $$5 " passed, " $$9 " failed"}' build/measure.log
	@grep -q 'Failed	0$$' build/measure.log
	tclsh tests/merge.test | tee build/merge.log
	@grep -q 'Failed	0$$' build/merge.log
	python3 -m unittest tests/test_datasheet.py

signoff: netlist layout merged model
	signoff run $(CONFIG)

# Both configurations run at once, each into its own log, because the
# drawn cells' checks would otherwise wait for the whole circuit.
check: netlist layout merged model test
	@rm -f build/verdicts build/*.verdict
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( if signoff run $$config > build/$$name.signoff 2>&1; then verdict=pass; else verdict=fail; fi; \
	    echo "$$config: $$verdict" > build/$$name.verdict ) & \
	done; wait
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff; \
	  cat build/$$name.verdict >> build/verdicts 2>/dev/null || echo "$$config: fail" >> build/verdicts; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending
	@cat build/verdicts
	@! grep -q ': fail$$' build/verdicts

# ==================================================================
# Layout
# ==================================================================
layout: $(LAYOUTS:%=build/layout/%.mag)

# Magic leaves a script error at its prompt, so stdin is closed and
# the cell must be written anew.
build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep -q 'area' build/layout/$*.log && test -f $@ || { tail build/layout/$*.log; exit 1; }
	@grep 'area' build/layout/$*.log

lvs pex: netlist layout
	signoff extract signoff/core.toml $(LAYOUTS)

# The whole-circuit benches simulate the drawn core with its fingers
# merged, from the netlist that signoff extracts and matches.
merged: build/extracted/core.merged.spice

build/extracted/core.merged.spice: build/layout/core.mag layout/merge.tcl $(NETLISTS)
	signoff extract signoff/core.toml core
	tclsh layout/merge.tcl build/extracted/core.spice $@

# ==================================================================
# Model
# ==================================================================
model: build/model/chunorm.osdi

build/model/chunorm.osdi: model/chunorm.va
	@mkdir -p build/model
	openvaf $< -o $@

# The long sweeps run the model bench at each corner in turn, which
# takes 7 to 10 minutes a corner, so they stay out of CI.
sweep-long: netlist layout merged model
	tclsh benches/sweep_long.tcl

# ==================================================================
# Datasheet
# ==================================================================
# From the last sign-off runs in build/signoff and the long-sweep
# records in doc/records
datasheet:
	python3 doc/datasheet.py build/signoff doc/records

clean:
	rm -rf build
