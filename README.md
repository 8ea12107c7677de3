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

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 0.6 V reference |
| ibias | input | 2 uA bias into the pin |
| ramp | output | the ramp, about 0.2 to 1.0 V |
| clk | output | high while the ramp charges (maximum-duty clock) |
| sync | input | the chip's switching clock, 3.2 to 5.6 MHz; idle low |
| rst_n | input | low while the supply rises; loads the reset code 32 |
| islope | output | slope-compensation current, 15 to 25 uA at the ramp's peak without mismatch, sourced, 0 to 1.0 V |
| locked | output | high once sync is locked; stays high through a step of the sync frequency while the swing re-settles |

## Results

doc/datasheet.md has the full figures, the model and the plots. While the second release's blocks are on
their schematics, every row of signoff/declivity.toml runs on the schematic: declivity_schematic, the
transistor netlists of osc/ with estimated wire loads, dcl_sync as the kit's standard cells at
transistor level (no row runs on an extraction of the macro; ota_loop and jitter take the extractions of
the blocks still drawn: dcl_bias, dcl_cmp_hi, dcl_cmp_lo). The figures below are from the whole run of
`signoff run signoff/declivity.toml` on commit bfdfa87 (with the headroom deck before its code-32 hold,
2026-12-25). The last CI run, `.ci/run` in a fresh clone of commit 498df70 with ../shared beside it and
an empty HOME (2026-12-26, 8 cores), took 81 min 24 s and exited 0 (the same benches on a3b5731: 97 min
15 s): dcl_bias, dcl_cmp_hi and dcl_cmp_lo ended in SIGNOFF PASS; dcl_core, dcl_latch, dcl_ota and
declivity_top in SIGNOFF OPEN on their first-release layouts (pending); the whole macro's in SIGNOFF
OPEN, all 53 of its rows passed and one planted fault open (latch_clk_from_qb, pending). Its figures
agree with the table below within one in the last digit shown. CI's time is over its 30-minute aim
(pending ci_wall_time, design note 25). "Worst" is over tt, ss, ff and ss_lowrc, at -40 and 125 C where
a row asks.

| row | limit | worst (where) | view |
|---|---|---|---|
| freq_typ, freq_typ_schematic | 3.8 to 4.2 MHz, tt | 4.063 MHz | schematic |
| freq_corners | 2.8 to 5.6 MHz | 3.072 (ss, 125 C) to 5.420 MHz (ff, -40 C) | schematic |
| supply_change | at most 1.5% | 0.332% (ff, -40 C) | schematic |
| ramp_nonlinearity | at most 2% | 0.487% (ff, -40 C) | schematic |
| max_duty | at least 92% | 96.47% (ss_lowrc, 125 C) | schematic |
| freq_sigma | sigma/mean at most 0.015 | about 0.0065 (30 samples, tt) | schematic |
| supply_current | at most 250 uA, tt | 123.2 uA | schematic |
| ota_phase_margin | at least 45 deg | 80.1 deg (ss, -40 C) | leaves extracted |
| startup | 0 stuck starts | 0 of 10 cases at each corner | schematic |
| temp_drift (stretch) | at most 10% | 8.67% (tt) | schematic |
| period_jitter (stretch) | at most 250 ps rms | no figure: the bench stops at its own checks (pending, design note 23) | leaves extracted |
| ramp_valley, ramp_peak, ramp_dip, ramp_slope (project) | | 0.183 to 0.192 V; 0.998 to 1.009 V; 0 mV; 2.46% (ff, -40 C) | schematic |
| sync: lock_cycles | at most 64 | 31 (ff, -40 C) | schematic |
| sync: sync_delay | at most 5 ns | 1.75 ns (ss_lowrc, -40 C) | schematic |
| sync: lock_amplitude | 85 to 100% | 87.8 to 95.8% | schematic |
| sync: slips, min_high | 0; at least 15 ns | 0; 32.4 ns (ff, -40 C) | schematic |
| sync: holdover_ratio, lock_duty | 1.0 to 1.2; at least 92% | 1.041 to 1.108; 96.7% | schematic |
| sync_range at 3.2 and 5.6 MHz (tt) | as sync | lock in 14 and 10 cycles, swing 88.7 to 95.1% | schematic |
| sync_abuse (tt) | clk high at least 15 ns, no period over 1 us, not stuck, idle return at most 1% | 92.1 ns; 262 ns; 0; 0.037% | schematic |
| islope_peak | 15 to 25 uA | 16.9 (ss, 125 C) to 23.1 uA (ss_lowrc, -40 C) | schematic |
| islope_nonlin, islope_reset | at most 2%; at most 1 uA | 0.83%; 0.93 uA (ff, -40 C) | schematic |
| islope_load_shift | at most 0.2% | 0.0052% | schematic |
| ripple_spread | at most 1% | 0.229% (ss_lowrc, -40 C) | schematic |
| logic: failures, unknown_after_reset | 0, 0 | 0, 0 (39 cases) | model in Icarus |
| flow: violations, setup and hold slack | 0; at least 0 ns | 0; 0.18 ns setup at the slow corner | stock flow |

| model_agreement | at most 2% | 1.62% (ss_lowrc) (CI run) | model against schematic |
| headroom_* (project, seven rows with dcl_slope) | at least 0.1 V | 0.109 V (OTA tail, ss, -40 C); dcl_slope 0.118 V (CI run) | schematic |

Outside CI, `make sync-corners` (doc/sync_corners.md) ran sync_range and sync_abuse at every corner:
at ss the swing in lock at 5.6 MHz reached 100.04%, at ss_lowrc the return after the glitch missed
by 42.6% (both stand in signoff/pending), and at ff sync_range gave no figure: a loop of sync.sp
measured a rising edge past the run's last one. With the loop mended, `signoff sim` of sync_range at ff
met every row (lock in 23 and 10 cycles, swing 86.4 to 94.2%). signoff/pending lists
what is open: the cells redrawn in the next issue (dcl_core, dcl_latch, dcl_ota and the top, whose
first-release layouts no longer match), the second release's layouts, period_jitter, and dcl_sync's
cell budget.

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
    make logic        # the logic bench: the model with dcl_sync's RTL in Icarus
    make flow         # the stock OpenROAD flow on dcl_sync: violations, slack, cells
    make sync-netlist # the flow, then osc/dcl_sync.spice from its synthesised netlist
    make sync-corners # outside CI: sync_range and sync_abuse at every corner (doc/sync_corners.md)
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
- Icarus Verilog (13) for the real-number model, its testbench, the model bench and the logic bench.
- Yosys (with read_slang) and OpenROAD through the stock OpenROAD flow at $FLOW_HOME, for dcl_sync.
- tclsh (8.6) for the measurement tests, the model bench and the plot scripts; make, bash.
- gnuplot (Debian's gnuplot-nox) for the plots and the model record, outside CI.

## Layout of the repository

| path | what |
|---|---|
| osc/ | the circuit: one block a file (dcl_bias, dcl_ota, dcl_core, dcl_cmp_hi, dcl_cmp_lo, dcl_latch, dcl_slope; dcl_sync generated from the logic's synthesised netlist), the top declivity (the layout's LVS reference) and declivity_schematic (the same wiring with wire loads taken from the extraction) |
| layout/ | one Magic Tcl script a cell, lib.tcl (placing and wiring procedures), png.py (the picture) |
| logic/ | dcl_sync.sv (the sync logic's RTL), dcl_sync.sdc, config.mk and flow.tcl (the stock OpenROAD flow on it), spice_netlist.tcl (the synthesised netlist typed into osc/dcl_sync.spice) |
| model/ | declivity.sv (the real-number model, with dcl_sync's RTL inside), declivity_run.sv (a free-running top), model_bench.tcl (the model bench), record.tcl (the long record) |
| benches/ | ngspice decks: osc, osc_schematic, osc_leaves, supply, startup, ota_loop, drift, jitter, headroom, sync (and sync_range), sync_abuse, slope, ripple; model/ holds the model bench's decks; blocks/ each comparator's and the latch's own bench; sweeps.toml and plots.toml configure the runs outside CI; plots.tcl and sensitivity.tcl make their documents |
| signoff/ | declivity.toml (kind models), declivity.limits.toml (an equal copy of the locked file), one kind-analog configuration for each drawn cell (dcl_*.toml, declivity_top.toml), pending (open items: none now) |
| tests/ | meas_test.tcl (known-answer tests of the benches' measurements), model_tb.sv (the model's testbench), model_bench_test.tcl and model_blocks_test.tcl (the model bench's tests); logic_tb.sv, logic_tb_pkg.sv and logic_bench.tcl (the logic bench); cases/ their cases and stand-ins; faults/ the planted faults |
| doc/ | datasheet.md, blocks.md (each block), benches.md (each bench and its measurements), design_notes.md (each design failure, cause and fix), design_review.rst (every review finding and its state), sweeps.md, sensitivity.md and model_record.md (runs outside CI), the plots and layout.png |
