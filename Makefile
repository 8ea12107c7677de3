SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# layout: one Magic script a cell, run in its own folder under build/layout; the GDS lands in build/layout
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := $(basename $(notdir $(filter-out layout/lib.tcl layout/declivity.tcl,$(wildcard layout/*.tcl))))
CELLS := $(LEAVES) $(if $(wildcard layout/declivity.tcl),declivity)

.PHONY: all osc test meas-test model-test record sensitivity signoff mc300 layout layout-png plots crossings startup-mc

all: osc

osc:
	$(SIGNOFF) sim signoff/declivity.toml osc --corner tt

meas-test:
	tclsh tests/meas_test.tcl build/tests

# the model's testbench in Icarus, and the model bench's procedures and measurements
model-test:
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/model_tb.vvp tests/model_tb_pkg.sv model/declivity.sv tests/model_tb.sv
	vvp -n build/tests/model_tb.vvp | tee build/tests/model_tb.log
	@tail -2 build/tests/model_tb.log | grep -q '^model_tb: PASS' || { echo "model-test: no PASS"; exit 1; }
	tclsh tests/model_bench_test.tcl
	tclsh tests/model_blocks_test.tcl build/tests

# (outside CI) 10,000 periods of the model at the tt parameters with the jitter estimate
record:
	@rm -rf build/record
	$(SIGNOFF) sim signoff/declivity.toml model jitter --corner tt -j 2 --out build/record
	tclsh model/record.tcl build/record doc

# every configuration runs, and the target fails if any of them failed
signoff:
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; exit $$status

layout: $(CELLS:%=build/layout/%.gds)

# Magic loads a .mag left in its folder, so every cell starts in an empty one; Magic exits 0 after
# a script error, so the GDS must be there afterwards
build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@rm -rf $@ build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null; \
	  test -s $*.gds || { tail -20 magic.log; echo "layout: $* gave no GDS (build/layout/$*/magic.log)"; exit 1; }
	cp build/layout/$*/$*.gds $@

build/layout/declivity.gds: $(LEAVES:%=build/layout/%.gds)

# the datasheet's picture of the macro (committed: doc/layout.png)
PYTHON_EXE ?= python3
layout-png: build/layout/declivity.gds
	$(PYTHON_EXE) layout/png.py $< doc/layout.png

# the datasheet's plots (outside CI; committed: doc/plot_*.png), on the extracted macro: the waveform at
# tt, frequency against temperature at the four corners, and against supply at tt, ss and ff, each at its
# corner's own temperature. Away from tt the sweeps miss freq_typ and signoff sim exits 1, so a run counts
# by its last line, and benches/plots.tcl fails on any point that is missing.
PLOT_SIM := $(SIGNOFF) sim benches/plots.toml
PLOT_SUPPLY := tt:27 ss:-40 ff:125
plots: build/layout/declivity.gds
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot not found"; exit 1; }
	@mkdir -p build/plots
	@echo "== plots: waveform at tt"; \
	$(PLOT_SIM) plot_wave --corner tt -j 2 --out build/plots/wave > build/plots/wave.log 2>&1; \
	echo "== plots: temperature at tt, ss, ff, ss_lowrc"; \
	$(PLOT_SIM) osc --corner tt,ss,ff,ss_lowrc --at temp=-40,0,27,85,125 -j 2 --out build/plots/temp \
	  > build/plots/temp.log 2>&1; \
	for c in $(PLOT_SUPPLY); do \
	  corner=$${c%%:*}; temp=$${c##*:}; \
	  echo "== plots: supply at $$corner, $$temp C"; \
	  $(PLOT_SIM) osc --corner $$corner --at temp=$$temp --at vdd=1.62,1.71,1.80,1.89,1.98 -j 2 \
	    --out build/plots/supply_$$corner > build/plots/supply_$$corner.log 2>&1; \
	done; \
	for run in wave temp supply_tt supply_ss supply_ff; do \
	  tail -1 build/plots/$$run.log | grep -q '^Not a sign-off' \
	    || { tail -5 build/plots/$$run.log; echo "plots: the $$run run did not end"; exit 1; }; \
	done
	tclsh benches/plots.tcl build/plots doc

# (outside CI) the macro against vref, ibias and ramp load at tt, 27 C, extracted: doc/sensitivity.md
SENSITIVITY := vref_in:0.54,0.6,0.66 ibias_in:1.6e-6,2e-6,2.4e-6 ramp_load:0,5e-14,1.5e-13,3e-13
sensitivity: build/layout/declivity.gds
	@rm -rf build/sensitivity
	@for s in $(SENSITIVITY); do \
	  name=$${s%%:*}; points=$${s##*:}; \
	  echo "== sensitivity: $$name"; \
	  $(SIGNOFF) sim signoff/declivity.toml osc --corner tt --at temp=27 --at $$name=$$points -j 2 \
	    --out build/sensitivity/$$name > build/sensitivity.$$name.log 2>&1; \
	  tail -1 build/sensitivity.$$name.log | grep -q '^Not a sign-off' \
	    || { tail -5 build/sensitivity.$$name.log; echo "sensitivity: the $$name run did not end"; exit 1; }; \
	done
	tclsh benches/sensitivity.tcl build/sensitivity doc/sensitivity.md

test: meas-test model-test layout signoff

# (outside CI) the crossings, each at its own temperature: slow and cold; fast and hot at low supply; slow
# transistors against low passives; fast transistors against high passives, cold
CROSSINGS := ss:-40 ff_lowvdd:125 ss_lowrc:-40 ff_highrc:-40
# rows that the specification sets at tt alone, which a crossing does not judge
TT_ROWS := ^row \(freq_typ\|freq_typ_schematic\|supply_current\|ramp_dip_schematic\),
crossings:
	@mkdir -p build/crossings
	@status=0; for c in $(CROSSINGS); do \
	  corner=$${c%%:*}; temp=$${c##*:}; \
	  echo "== crossing $$corner, $$temp C"; \
	  $(SIGNOFF) sim benches/sweeps.toml cmp_hi cmp_lo latch ota_loop headroom osc --corner $$corner \
	    --at temp=$$temp --schematic --samples 0 -j 2 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1; \
	  tail -1 build/crossings/$$corner.log | grep -q '^Not a sign-off' \
	    || { echo "crossing $$corner did not run whole"; status=1; }; \
	  grep '^row' build/crossings/$$corner.log | grep -v "$(TT_ROWS)"; \
	  grep '^row' build/crossings/$$corner.log | grep -v "$(TT_ROWS)" | grep -q missed && status=1; \
	done; exit $$status

# (outside CI) the start-up cases on 20 mismatch samples at ss
startup-mc:
	$(SIGNOFF) sim benches/sweeps.toml startup --corner ss --samples 20 -j 2 --out build/startup-mc

# (outside CI) osc_schematic on 300 mismatch samples at tt and ss: every sample must run whole periods
mc300:
	$(SIGNOFF) sim signoff/declivity.toml osc_schematic --corner tt --samples 300 -j 3 --out build/mc300/tt
	$(SIGNOFF) sim signoff/declivity.toml osc_schematic --corner ss --samples 300 -j 3 --out build/mc300/ss
