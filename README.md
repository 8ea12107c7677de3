# declivity-clock

declivity-clock is a 4 MHz ratiometric RC sawtooth oscillator, a hard macro on SKY130 (1.62 to 1.98 V,
-40 to 125 C) for the PWM controller of a buck converter. It gives the PWM comparator its ramp (about
0.2 to 1.0 V), the PWM logic a maximum-duty clock (high while the ramp charges, low during the short
reset), and, since the second release, locks the ramp to the chip's switching clock (sync) and sources
a slope-compensation current (islope) for peak-current mode. One reference current, set by forcing vref
across R1, is mirrored into the timing capacitor and into a resistor string whose taps are the
thresholds, so the free-running period is C times a resistor times a mirror ratio: the supply, the
reference voltage and R1 cancel. With sync, a 7-bit capacitor-current DAC (0.5x to 1.95x) moves the
ramp's slope until the sync edge ends each ramp near its top; the logic that runs it is synthesised
SystemVerilog on the kit's standard cells. The circuit is hand-written SPICE on the kit's nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1; the first release's blocks and top are drawn with Magic Tcl
from the kit's device generators (280 x 156 um, 0.044 mm2), and the second release's blocks run on
their schematics until they are drawn.

```
            vref 0.6 V   ibias 2 uA
                |            |
                |       +----v-----+ nb --> cmp_hi, cmp_near
                |       | dcl_bias | pb --> OTA, cmp_lo, latch's armed timer, dcl_slope
                |       +----------+
          +-----v----------+  pg   +-----------------------------+
          | dcl_ota        |------>| dcl_core                    | vh  +------------+ s_n +------------+
          | 5T OTA, PMOS   |       | PMOS mirror bank:           |---->| dcl_cmp_hi |---->| dcl_latch  |
          | pair at vref/3 | rtop  |  ref / cap DAC / string     | vn  +------------+     | RS latch,  |
          | R1, tap at 1/3 |<------| string vh-vn-R2-vlt-R4-vl-R3|---->| cmp_near   |-+   | reset-dom. |--+--> clk
          +----------------+       | C: ramp to vl; C_vl to vss  |ramp +------------+ |   | reset sw., |  |
                                   |                             |--+->+------------+ | r_n| clk buffer,|  |
                                   |  code0..6 (I_C 0.5x..1.95x) |--+->| dcl_cmp_lo |-+-->| armed timer|  |
                                   +--------------+--------^-----+ vlt +------------+ |   +--^----+----+  |
                                                  | vl     | code                near_n  sreq |    | armed |
                                                  |        |   +-----------------------------+----v----+ |
                                                  |        +---| dcl_sync (kit standard cells)        |<+
                                   sync -------------------------->| accept, decide, code, lock, reset |----> locked
                                   rst_n ------------------------->|                                   |
                                                  |                +-----------------------------------+
                                                  +------- reset switch shorts C (ramp to vl) ----------
                                               ramp --+------------------------------------------------> ramp
                                                      |   +----------------------------------+
                                                      +-->| dcl_slope                        |------> islope
                                                          | C divider, OTA, 10 kohm, mirror  |
                                                          +----------------------------------+
```

    T = C (VH - VL) / I_C + t_d = C (R2 + R4) (k_S / k_C) + t_d

## Results

doc/datasheet.md has the full figures, the model and the plots. The figures below are from one run:
`.ci/run` in a fresh clone of commit 5f6e1a1 on 2026-12-25 (`make test`: the measurement and model
tests, the layout, then `signoff run` on every configuration in signoff/; 20 min 33 s of wall time).
In that run osc, supply, startup, drift and the model bench simulate signoff's extraction of the drawn
top (every block and the top's wiring, capacitance only, with the clk load's kit inverter extracted
from the kit's layout), ota_loop and jitter the leaves' extractions, and osc_schematic and headroom the
schematic (declivity_schematic: the transistor netlists of osc/ with wire loads taken from the
extraction). "Worst" is over the corners tt, ss, ff and ss_lowrc, at -40 and 125 C where a row asks.
Every configuration ends in `SIGNOFF PASS`; signoff/pending holds no row. A second `.ci/run`, in a
fresh clone of commit 7782a42 with the locked files beside it (so the lock check ran too; 14 min 26 s),
ended the same way with the same figures; only documents and signoff/pending's comment had changed.

| row | limit | worst (where) | view |
|---|---|---|---|
| freq_typ | 3.8 to 4.2 MHz, tt | 3.941 MHz | extracted |
| freq_typ_schematic | 3.8 to 4.2 MHz, tt | 4.062 MHz | schematic |
| freq_corners | 2.8 to 5.6 MHz | 2.990 (ss, 125 C) to 5.234 MHz (ff, -40 C) | extracted |
| supply_change | at most 1.5% | 0.495% (ss_lowrc, -40 C) | extracted |
| ramp_nonlinearity | at most 2% | 0.285% (ss, -40 C) | extracted |
| max_duty | at least 92% | 94.03% (ss_lowrc, 125 C) | extracted |
| freq_sigma | sigma/mean at most 0.015 | 0.0072 (30 samples, tt) | schematic |
| supply_current | at most 250 uA, tt | 62.6 uA | extracted |
| ota_phase_margin | at least 45 deg | 64.5 deg (ss, -40 C) | leaves extracted |
| startup | 0 stuck starts | 0 of 9 cases at each corner | extracted |
| model_agreement | at most 2% | 0.136% (ss_lowrc) | model against extracted |
| temp_drift (stretch) | at most 10% | 8.84% (tt) | extracted |
| period_jitter (stretch) | at most 250 ps rms | 95 ps (tt), an estimate from .noise | leaves extracted |
| ramp_valley (project) | 0.15 to 0.25 V | 0.185 to 0.190 V | extracted |
| ramp_peak (project) | 0.9 to 1.1 V | 1.010 to 1.027 V | extracted |
| ramp_dip (project) | at most 2 mV | 0 mV | extracted |
| ramp_dip_schematic (project) | at most 2 mV, tt | 0 mV | schematic |
| ramp_slope (project) | at most 5% | 1.84% (ss_lowrc, -40 C) | extracted |
| headroom_* (project, six rows) | VDS - VDsat at least 0.1 V | least 0.110 V (OTA tail, ss, -40 C) | schematic |

The planted faults are all caught in that run: a mirror drain strip on the wrong leg in dcl_core's
layout (LVS), clk taken from the latch state qb (ramp_dip_schematic, 5.47 mV), and one drain strip of
the capacitor leg on vdd in dcl_core's schematic and layout together (freq_typ, 2.062 MHz). Design
budgets missed with no limit at stake (clk low time, the comparators' delays) are listed in the
datasheet's last section and in doc/design_notes.md.

## Layout

![the macro's layout](doc/layout.png)

| cell | size (um) | arrangement |
|---|---|---|
| dcl_core | 137 x 88 | mirror: one row of 16 fingers D D A A B B C C C C B B A A D D (A reference, B capacitor, C string), gates strapped to pg; string: 29 units in one tap ring, a dummy at each end, R4 and R3 at the centre with R2 split around them; C (2 x 2 units, 17.58 um) beside the latch, C_vl (3 x 2 units, 27.3 um) |
| dcl_ota | 78 x 49 | the pair as a common-centroid quad (A B / B A), R1's 18 units in a row with a dummy at each end, the divider folded in 15 units, MCC beside pg |
| dcl_cmp_hi | 46 x 24 | pair and loads interdigitated with dummies, degeneration resistors side by side, inverters in a row |
| dcl_cmp_lo | 46 x 26 | pair (own n-well on tail) and diode loads interdigitated with dummies, inverters in a row |
| dcl_latch | 37 x 12 | logic in one row of columns, the reset switch at the end that faces C, ramp and vl on 2.2 um metal2 |
| dcl_bias | 23 x 23 | RIN, the NMOS diode and its copy, the PMOS diode |
| declivity | 280 x 156 | core at the bottom, the OTA beside its mirror, the latch beside C, the comparators over the string's taps with the bias beside them; vss and vdd rings on metal3 and metal4 |

Every leaf uses li, metal1 and metal2 only (the core adds the MIM layers); the top routes on metal2 to
metal4. Pins: vref and the supplies on the left and bottom edges, ibias and ramp on the top edge,
clk on the right edge.

## Commands

    make              # the macro (bench osc) at the typical corner: prints its figures
    make test         # the measurement and model tests, the GDS of every cell, then `signoff run` on
                      # every configuration in signoff/ (the CI's command)
    make model-test   # the model's Icarus testbench and the model bench's own tests
    make layout       # GDS of every drawn cell into build/layout (never committed)
    make layout-png   # doc/layout.png from the top's GDS
    make plots        # outside CI: doc/plot_wave.png, plot_freq_temp.png, plot_freq_supply.png
    make sensitivity  # outside CI: doc/sensitivity.md (vref, ibias, ramp load)
    make record       # outside CI: 10,000 model periods at tt (doc/model_record.md)
    make crossings    # outside CI: every block's bench and osc at the four crossings
    make startup-mc   # outside CI: the start-up cases on 20 mismatch samples at ss
    make mc300        # outside CI: osc_schematic on 300 mismatch samples at tt and at ss

`.ci/run` is the CI: it checks the tools, runs `make test`, prints the open items (signoff/pending, or
"(none)") and the run's wall time, and fails when a test or a `signoff run` fails. While designing,
run one bench at one corner: `signoff sim signoff/declivity.toml BENCH --corner tt`.

## Tools

- `signoff`, the project's sign-off command (`signoff help`): it simulates every bench at every corner
  and holds each figure to the specification's limits; for a drawn cell it runs DRC (KLayout and
  Magic), LVS (Magic and Netgen) and extraction. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that what failed is on the pending list (signoff/pending).
- ngspice (45) with the SKY130 kit under $PDK_ROOT (sky130A: sky130_fd_pr devices, and
  sky130_fd_sc_hd's inverter as the clk load, extracted from the kit's layout).
- Magic (8.3) with the kit's device generators, for the layout scripts; KLayout's Python (in
  $PYTHON_EXE) for the layout picture.
- Icarus Verilog (13) for the real-number model, its testbench and the model bench.
- tclsh (8.6) for the measurement tests, the model bench and the plot scripts; make, bash.
- gnuplot (Debian's gnuplot-nox) for the plots and the model record, outside CI.

## Layout of the repository

| path | what |
|---|---|
| osc/ | the circuit: one block a file (dcl_bias, dcl_ota, dcl_core, dcl_cmp_hi, dcl_cmp_lo, dcl_latch), the top declivity (the layout's LVS reference) and declivity_schematic (the same wiring with wire loads taken from the extraction) |
| layout/ | one Magic Tcl script a cell, lib.tcl (placing and wiring procedures), png.py (the picture) |
| model/ | declivity.sv (the real-number model), declivity_run.sv (a free-running top), model_bench.tcl (the model bench), record.tcl (the long record) |
| benches/ | ngspice decks: osc, osc_schematic, osc_leaves, supply, startup, ota_loop, drift, jitter, headroom; model/ holds the model bench's decks; blocks/ each comparator's and the latch's own bench; sweeps.toml and plots.toml configure the runs outside CI; plots.tcl and sensitivity.tcl make their documents |
| signoff/ | declivity.toml (kind models), declivity.limits.toml (an equal copy of the locked file), one kind-analog configuration for each drawn cell (dcl_*.toml, declivity_top.toml), pending (open items: none now) |
| tests/ | meas_test.tcl (known-answer tests of the benches' measurements), model_tb.sv (the model's testbench), model_bench_test.tcl and model_blocks_test.tcl (the model bench's tests); cases/ their cases and stand-ins; faults/ the planted faults |
| doc/ | datasheet.md, blocks.md (each block), benches.md (each bench and its measurements), design_notes.md (each design failure, cause and fix), design_review.rst (every review finding and its state), sweeps.md, sensitivity.md and model_record.md (runs outside CI), the plots and layout.png |
