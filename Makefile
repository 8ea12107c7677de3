# declivity-clock: build and test.
#   make        run the macro (bench osc) at the typical corner and print its figures
#   make test   the project's own tests, then `signoff run` on every configuration in signoff/
#   make mc300  (outside CI) osc_schematic on 300 mismatch samples at tt and at ss (-40 C), for the
#               reset window (R4): every sample must run whole periods
# The circuit is hand-written SPICE (osc/); nothing is generated before simulation yet.

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# layout: one Magic script a cell, run in its own folder under build/layout; the GDS lands in build/layout
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := $(basename $(notdir $(filter-out layout/lib.tcl layout/declivity.tcl,$(wildcard layout/*.tcl))))
CELLS := $(LEAVES) $(if $(wildcard layout/declivity.tcl),declivity)

.PHONY: all osc test meas-test signoff mc300 layout

all: osc

osc:
	$(SIGNOFF) sim signoff/declivity.toml osc --corner tt

meas-test:
	tclsh tests/meas_test.tcl build/tests

# every configuration runs, and the target fails if any of them failed
signoff:
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; exit $$status

layout: $(CELLS:%=build/layout/%.gds)

# Magic exits 0 after a script error, so the GDS is removed first and must be there afterwards
build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout/$*
	@rm -f $@ build/layout/$*/$*.gds
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null; \
	  test -s $*.gds || { tail -20 magic.log; echo "layout: $* gave no GDS (build/layout/$*/magic.log)"; exit 1; }
	cp build/layout/$*/$*.gds $@

build/layout/declivity.gds: $(LEAVES:%=build/layout/%.gds)

test: meas-test layout signoff

mc300:
	$(SIGNOFF) sim signoff/declivity.toml osc_schematic --corner tt --samples 300
	$(SIGNOFF) sim signoff/declivity.toml osc_schematic --corner ss --samples 300
