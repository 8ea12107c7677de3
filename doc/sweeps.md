# declivity-clock: sweeps outside CI

These runs are too long for CI or judge cases that no locked corner holds. Each is a make target;
its figures below are from the run named with it, on the schematic (the transistor netlists of osc/
with the estimated wire loads of declivity_schematic), unless a section says otherwise.

## Crossings

`make crossings` runs each block's bench (cmp_hi, cmp_lo, latch, ota_loop, headroom) and osc once at
four crossings of the specification's ranges, each at its own temperature, with `--schematic`:

| crossing | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss | ss | 1.62 V | -40 C | high |
| ff_lowvdd | ff | 1.62 V | 125 C | low |
| ss_lowrc | ss | 1.62 V | -40 C | low |
| ff_highrc | ff | 1.98 V | -40 C | high |

The two crossings that no locked corner holds (ff_lowvdd, ff_highrc) are defined in
benches/sweeps.toml. Run of 2026-12-25 on the circuit with C_vl = 9.1 pF (design note 8), before the
layout:

| figure | ss | ff_lowvdd | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| osc: frequency (MHz) | 3.225 | 4.864 | 5.244 | 3.240 |
| osc: max duty (%) | 97.92 | 96.79 | 96.60 | 98.37 |
| osc: clk low (ns) | 6.44 | 6.60 | 6.48 | 5.05 |
| osc: nonlinearity (%) | 0.21 | 0.16 | 0.19 | 0.22 |
| osc: slope error at 5% of T (%) | 1.03 | 1.66 | 2.17 | 0.99 |
| osc: supply current (uA) | 59.6 | 70.3 | 69.8 | 62.1 |
| ota_loop: phase margin (deg) | 65.4 | 78.1 | 69.1 | 59.4 |
| ota_loop: UGF (MHz), loop gain (dB) | 2.21, 50.1 | 1.25, 47.2 | 2.32, 47.3 | 2.77, 52.9 |
| cmp_hi: delay, recovery (ns) | 10.46, 3.81 | 5.72, 2.84 | 8.75, 3.81 | 5.56, 2.34 |
| cmp_hi: static offset (mV) | 0.77 | -3.19 | 0.74 | -1.27 |
| cmp_lo: falling delay, rising delay (ns) | 5.39, 17.4 | 5.69, 13.8 | 5.51, 14.7 | 4.42, 15.0 |
| cmp_lo: reset window margin (mV) | 66.0 | 62.7 | 65.5 | 64.5 |
| latch: switch R_on (ohm) | 62.3 | 77.1 | 62.3 | 22.9 |
| headroom, least of the six rows (V) | 0.115 (OTA) | 0.128 (cmp_lo) | 0.110 (OTA) | 0.229 (cmp_hi) |

Every row of the specification and of the project held at every crossing (rows that the
specification sets at tt alone are not judged there). No block stopped working, so no crossing was
added as a corner of the project's configuration. The tightest figures are the OTA tail's headroom at
ss_lowrc (0.110 V against 0.1 V) and the OTA loop's phase margin at ff_highrc (59.4 degrees against
45, under the block's 60-degree aim); cmp_hi's delay misses its 3 ns budget everywhere, as design
note 5 records.

## Start-up on mismatch

`make startup-mc` runs the start-up bench (nine cases: four initial ramp voltages with the latch reset
and set, and a supply ramp) on 20 fixed-seed mismatch samples at ss (1.62 V, -40 C, R and C high),
judged by the row startup_mismatch of benches/sweeps.toml. Run of 2026-12-25, on the circuit with
C_vl = 9.1 pF, before the layout: no stuck start in any of the 180 cases, nor in the nine of the
nominal run. The start time (to the end of the second full cycle) was 603 to 987 ns over the eight
forced-state cases and 1101 to 1215 ns after the supply ramp (2 us rise), against the bench's 3 us
time-out. No case showed the reset hang that review R4 feared.

## Mismatch at 300 samples

`make mc300` runs osc_schematic (declivity_schematic: the schematics with the wire loads estimated from
the extraction) on 300 fixed-seed mismatch samples at tt and at ss (1.62 V, -40 C, R and C high), for
the reset window that cmp_lo's offset must stay inside (review R4). Run of 2026-12-25 on the drawn
circuit (C of 17.58 um units, C_vl 9.1 pF), schematic; the ss half was rerun on its own with seven
parallel runs after the first attempt was stopped, the samples being the same fixed seeds:

| corner | sigma/mean of frequency | frequency (MHz) | clk low (ns) | max duty (%) | samples that ran whole periods |
|---|---|---|---|---|---|
| tt | 0.0077 | 3.962 to 4.169 | 5.15 to 8.25 | 96.67 to 97.92 | 300 of 300 |
| ss | 0.0090 | 3.239 to 3.439 | 5.52 to 8.32 | 97.24 to 98.17 | 300 of 300 |

No sample hung in reset. The clk-low budget of 8 ns is exceeded in the tail of the spread (8.25 and
8.32 ns), as in the first cut; max duty stays far above 92%. The frequency's spread is under the
1.5% limit with margin at both corners.
