# declivity-clock: design notes

Each design failure met on the way, with its cause and its fix. Figures are from the schematic (the
transistor netlists in osc/, with estimated wire loads), run with `signoff sim signoff/declivity.toml
BENCH --corner C` unless a note says otherwise.

## 1. OTA pair at vref / 2: the tail had no headroom at 1.62 V, -40 C
- Seen: with fb at R1's mid-tap compared with vref / 2 = 0.3 V, the tail pfet of dcl_ota kept VDS
  0.135 V against a VDsat of 0.097 V at ss, 1.62 V, -40 C (an .op of the OTA loop): 38 mV, under the
  0.1 V headroom budget.
- Cause: pfet_01v8 needs about 1.19 V source-gate even at 0.06 uA per square at -40 C; 0.3 + 1.19
  leaves 0.13 V under 1.62 V for the tail.
- Fix: the pair compares fb, a tap one third up R1 (12 units above, 6 below), with vref / 3 from a
  three-unit divider. rtop still sits at vref and I_ref = vref / R1; the tail kept 0.235 V at the same
  corner then, and keeps 0.215 V (0.110 V over VDsat) in the drawn circuit (headroom, CI run of
  5f6e1a1). This departs from the plan's vref / 2 (review R1) in the same direction, further.

## 2. OTA phase margin just under 60 degrees at ss, -40 C
- Seen: ota_loop gave 59.9 degrees at ss, -40 C with a W=20 L=20 gate capacitor on pg (the row asks 45,
  the block budget 60).
- Cause: the mirror gate's own pole (the mirror bank's gate capacitance on pg) sits close above the UGF
  when the pair's gm is highest (cold).
- Fix: the compensation capacitor widened to W=30 L=20. ota_loop then gave 65.4 degrees at ss, -40 C,
  74.0 at ss, 125 C, 71.8 / 78.6 at ss_lowrc (run ota_loop at each corner, schematic).

## 3. The ramp fell after clk rose (the start of the on-time)
- Seen: osc at tt printed ramp_dip_mv = 9.4: after clk's rising edge the ramp fell by 9.4 mV before it
  rose. A latched PWM comparator whose control voltage sits just above the valley would see ramp above
  control as the on-time starts, and drop the pulse (the low end of the duty range is lost).
- Cause: clk was taken from the latch's Q-bar through a buffer, and rose about 1 ns before the reset
  switch's gate had fallen; the switch's channel charge and the tail of the reset then pulled the ramp
  down after clk had risen.
- Fix: clk is now taken from the switch gate itself (gsw) through three inverters, the first skewed
  low so that it flips only once gsw is below about 0.6 V: clk rises only after the switch is off.
  osc then printed ramp_dip_mv 0.08 (tt, 27 C), 0 at -40 and 125 C, and at most 0.62 mV at every corner
  and temperature (ff, 125 C); after notes 4 and 6, at most 0.0041 mV in the CI run of 503ec29. The project's row ramp_dip (max 2 mV) holds it.

## 4. Frequency at tt below the centre window
- Seen: with C as four MIM units of 19.25 x 19.25 um, osc at tt ran below the 3.92 to 3.95 MHz
  centre that the budget (review R7) sets.
- Cause: t_d (about 6 ns of clk-low, plus cmp_hi's delay) and the ramp node's junction and wire
  capacitance lengthen the period beyond C (R2 + R4) k_S / k_C.
- Fix: the four timing units made 18.5 x 18.5 um: osc at tt gave 3.9401 MHz. After cmp_lo's changes
  (note 6) the tt frequency fell to 3.917 MHz, and the units were made 18.45 x 18.45 um: 3.934 MHz.

## 5. Comparator delays over their block budget: t_d is 5.5% of T, not 2%
- Seen: the block benches (benches/blocks/cmp_hi.sp and cmp_lo.sp, each comparator among its real
  neighbours, every corner at -40, 27 and 125 C) give cmp_hi's delay 4.7 to 11.0 ns (7.85 ns at tt,
  8.74 ns at ss_lowrc) and cmp_lo's falling-edge delay 3.8 to 5.5 ns (4.6 to 6.7 ns at -40 and 125 C
  after note 6's load change), against 3 ns each. With a clk-low
  time of about 6 ns at tt, t_d is about 14 ns, 5.5% of T, against the 2% budget (review R6, R7).
  Recovery of cmp_hi (2.4 to 3.8 ns) and the currents (at most 18 uA) meet theirs. cmp_hi's systematic
  offset reaches -5.75 mV at ff, 125 C (budget 3.2 mV).
- Cause: cmp_hi's first-stage output x idles near vdd (the mirror load in triode while the ramp is below
  vh) and is pulled down only by gm times an overdrive that grows from zero with the ramp's slope, so
  the delay goes as the square root of C_x dV_x / (gm S): longest at ss, where the slope is lowest.
  cmp_lo: the dump drags the pair's tail down and its 8 uA recharges it; in weak inversion 60 mV of
  overdrive steers only about 70% of the tail. The offset at ff, 125 C: MP5 no longer copies MP4 when
  their drain voltages differ by 0.6 V at L = 0.15.
- State: budget missed, circuit not changed in this first cut. The rows that t_d's budget serves are met
  with margin (supply change at most 0.32% against 1.5%; every corner at least 3% inside the frequency
  limits; max duty at least 96.8%), and at tt cmp_hi's delay moves by 0.65 ns from 1.62 to 1.98 V. Ways
  to mend it: keep x from railing (clamp or shunt the mirror load), raise gm / C_x, or add hysteresis.
- The old block bench cmp_hi dropped its ramp 6.25 ns after 20 mV of overdrive, before the comparator
  could decide; that was the bench's fault, and the bench now drives the comparator with the real ramp.

## 6. cmp_lo's tail under the headroom budget with vl at the top of its bounce budget
- Seen: the headroom bench at ss and ss_lowrc (1.62 V, -40 C), with vl lifted by the whole 0.15 V
  bounce budget and the ramp at cmp_lo's trip, gave cmp_lo's tail (MT1-4) 0.097 V and 0.098 V over
  VDsat, under the 0.1 V budget (0.243 V without the lift).
- Cause: the pair (W/L 20/0.25 at 4 uA a side) needed its source-gate voltage on top of an input at
  vlt + 0.15 V; the tail loses the lift one for one.
- Fix: the pair widened to W/L 40/0.25 (half the current density, lower VSG): 0.130 V at ss with the
  lift.
- Then, with headroom rows at every corner and both temperature ends, the steered pair (ramp at
  vl + 0.15 V, its vlt side carrying the whole tail) kept only 0.097 V at ff, 125 C: its drain sits on
  the NMOS diode load's VGS. The diodes and their second-stage copies went from W/L 2/1 to 3/1: 0.130 V
  at ff, 125 C and 0.131 V at ss, -40 C. W = 3 costs about 1 ns of falling delay at tt (4.5 to 5.5 ns,
  block bench); W = 4 gave 0.154 V but 6.6 ns and pulled the tt frequency to 3.901 MHz. osc at tt and ss_lowrc afterwards: frequency 3.933 MHz at tt (3.940 before), max duty at least
  96.84% at ss_lowrc (96.40 before), nonlinearity up from 0.78% to 0.89% at worst (the wider pair's gate
  on the ramp), still under the 1% budget.

## 7. C_vl is larger than the plan's, and R3 C_vl is 30 ns, not 6 ns (since 9.1 pF and 90 ns: note 8)
- Seen: the plan asked for about 0.5 pF (bounce up to 0.15 V, R3 C_vl <= 6 ns). With 0.5 pF the
  bounce would reach 0.15 V and lift cmp_lo's input range to its edge (note 6).
- Choice: C_vl = 3.0 pF (4 MIM units): the bounce is 51 to 69 mV over corners (block bench cmp_lo; osc
  measured it from clk's falling edge, after the switch had closed, and printed 26 to 36 mV until its
  reference was moved to 5 ns before that edge), and it decays with 30 ns at about 2 mV/ns at first,
  slower than the ramp's slowest slope, so the ramp still rises from clk's
  edge (ramp_dip at most 0.62 mV then; at most 0.0041 mV in the CI run of 503ec29) and nonlinearity stays under 1%. The 6 ns budget is not kept; its
  aim is judged by the rows ramp_dip and ramp_nonlinearity.

## 8. The ramp's slope early in the on-time (review R9)
- Seen: osc at tt printed ramp_slope_err_pct = 18.5: the ramp's slope over 4 to 6% of the period was
  18.5% under its slope over 40 to 60% (schematic, with C_vl = 3.0 pF, `signoff sim ... osc --corner tt`).
- Cause: the reset dumps the ramp node's capacitance to ground into vl, which then recovers through R3
  with R3 C_vl = 30 ns, about a tenth of the period; the ramp rides on vl and loses its fall. The error
  goes as Cp T / (R3 C_vl^2) exp(-t / R3 C_vl), largest when R3 C_vl is near a tenth of T.
- Attempt 1, C_vl larger (osc at tt, schematic, same run each): 6.0 pF gave 5.4%, 9.0 pF 2.0%, 12.0 pF
  1.4% (with more bow over the whole ramp: nonlinearity 0.30% against 0.16% at 9 pF). A lower R3
  would need more current for the same VL, and a clamp on vl more circuitry.
- Fix: C_vl = 9.1 pF (six MIM units of 27.3 x 27.3 um), R3 C_vl = 90 ns. osc at every corner and both
  temperature ends then gave at most 2.59% (ff, -40 C), vl's bounce 18 to 25 mV, nonlinearity at most
  0.20%, the valley 0.187 to 0.191 V, frequency at tt 3.930 MHz (schematic, `signoff sim ... osc`
  at tt, ss, ff and ss_lowrc). The project row ramp_slope (at most 5%) holds it.

## 9. The extracted macro ran 7.5% slow; C re-centred on the extraction
- Seen: the first extraction of the whole top gave 3.636 MHz at tt (signoff/declivity_top.toml,
  osc), against 3.930 MHz on the schematic with its old wire estimates.
- Cause, by the drawn cells' own configurations (osc_leaves at tt, one leaf extracted at a time):
  the core alone took the frequency from 3.942 to 3.764 MHz. Magic's extraction counts the metal4
  over each MIM top plate as capacitance to the metal3 bottom plate, about 0.1 fF/um2 on top of the
  device (122 fF from ramp to vl, 450 fF from vl to vss). The comparators' inner wiring cost another
  2.4% (cmp_hi's node x and cmp_lo's node o2 carry about 10 fF each and are slewed by bias currents),
  and the top's wiring about 1%.
- Fix: the four units of C from 18.45 to 17.58 um square (two runs: 17.65 um gave 3.912 MHz). The
  extracted macro then gave 3.941 MHz at tt and 2.990 to 5.234 MHz over the corners, 6.8% and 6.5%
  inside the limits, so cmp_hi's delay was left as it is. The estimated wire loads of
  declivity_schematic were replaced by the extracted wiring of each net (ramp to vl 122 fF among
  them): the schematic gives 4.062 MHz at tt, 3% above the extraction, the comparators' inner wiring
  being the part that no top-level load can stand for.

## 10. clk low grew from 6.4 to 10.8 ns after extraction
- Seen: osc at tt on the extracted macro printed clk_low_ns = 10.8 (9.1 to 12.9 ns over the
  corners), against 6.4 ns on the schematic; the budget is 8 ns.
- Cause: the reset ends through cmp_lo, whose second stage slews node o2 with its 8 uA source, and
  the extraction adds about 10 fF to o2 (note 9); the latch and the switch's wiring add little
  (5 fF from ramp to vl in the latch).
- State: budget missed, not mended. Max duty is at least 94.03% (ss_lowrc, 125 C) against 92%, and the
  supply change at most 0.49% against 1.5%. A larger second-stage current in cmp_lo would win it back
  at a cost in current.

## 11. Layout flow failures met on the way
- A cell script rerun in the same folder loaded the .mag left there and painted over it: stale wires
  stayed and DRC reported them. make now starts every cell in an empty folder.
- A via drawn from a centre given to 1 nm came out 5 nm short (0.255 um) and Magic wrote no cut for
  it; a net was open in LVS. Centres are snapped to the 5 nm grid before a shape is drawn about them.
- A via1 painted over a generator's mcon area replaced the mcon's metal1 image and opened the
  contact; terminals are now left sideways on metal1 before a via1.
- Two leaves drew different devices under the same generated cell name; in the top, one leaf took
  the other's device and DRC and LVS failed all over it. Each generated cell is now renamed after its
  leaf. The renamed cells' .mag files then came out without Magic's scale line, and a top built from
  them failed DRC inside those cells, so the top reads the leaves from their GDS, which the leaves'
  own checks passed.
- A metal3 pad of 0.37 um under a via stack broke the metal3 minimum area; pads are 0.5 um.

## 12. The model's first runs: a stuck clock and a double reset
- Seen: the first model bench run at tt gave no clk edge at all in the model. The block run had
  measured the clock's rise 2.1 ns before the switch-off time, which was extrapolated from the voltage
  across C; a negative delay left clk's event unscheduled.
- Cause: the switch's charge injection lifts C by about 7 mV as it opens, so the straight line back
  to vl starts before the gate has fallen. The clock, taken from the switch gate, is not late on the
  ramp but on the latch.
- Fix: clk's edges are timed from the latch inputs (s_n low to clk low, r_n low to clk high), and the
  model bench refuses any parameter that is not positive. The ramp keeps the extrapolated switch-off,
  which holds the injection.
- Seen in the testbench: a start with the ramp above vh and the latch set ran at 26.5 ns. cmp_hi's
  decision went back before its 7.3 ns delay had run out, and the stale edge arrived after the
  recovery edge (3.1 ns), so s_n stayed low and set the latch at every reset's end.
- Fix: each comparator's output follows only its latest decision.
- Result (model bench, extracted blocks and macro, this issue's runs): period error 0.095% (tt),
  0.098% (ss), 0.025% (ff), 0.136% (ss_lowrc) against 2%, met in the first attempt.

## 13. The clk load's inverter ran from the kit's SPICE
- Seen: every bench run of signoff/declivity.toml logged "redefinition of .subckt
  sky130_fd_sc_hd__inv_2, ignored", and the report listed the inverter as simulated with no layout
  extracted, although its [[cell]] asked for parasitics "c".
- Cause: its [[cell]] set layout = "", which leaves nothing to extract, so the kit's SPICE stood.
- Fix: layout points at the kit's GDS; the runs now take the inverter's extraction (osc at tt:
  3.941 MHz, unchanged to four digits).

## 14. A slow macro gave osc no figure at all
- Seen: with the capacitor-leg fault planted (one drain strip of the capacitor leg on vdd, both views),
  osc at tt ran the macro at 2.06 MHz, and its 1.6 us run held only three rising clk edges; the fourth
  edge's measure failed, the run was void and freq_typ had no value, so the fault was not caught.
- Cause: osc_measure.inc ran a fixed 1.6 us, enough for four edges down to about 2.6 MHz only.
- Fix: osc counts the rising clk edges of its first run and, with fewer than four, runs again for
  4.4 us (down to about 1 MHz). Runs of the working macro are unchanged; the measurement tests gained
  the case osc_slow_macro (2.08 MHz).
