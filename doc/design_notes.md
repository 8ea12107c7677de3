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

# Second release

## 15. The capacitor DAC as R-2R steps 2.70% at its worst code
- Seen: a first DAC split the capacitor leg's fine bits with an R-2R ladder of mirror units; the dac
  bench's largest step was 2.70% of I_C0 against 2.5%.
- Cause: each rung of the ladder halves the current through a device whose VDS changes with the code,
  so the binary weights are off by the mirror's output conductance at the major carries.
- Fix: whole units for code4 to code6 (one, two and four units, the reset code's two on code5) and one
  top device over 15 equal branches for code3 to code0 (8, 4, 2 and 1). Equal branches under one top
  split its current equally on any model, so only the top's strength sets the fine step; it is W 5.2,
  not 5, because a unit top gives 1.4 to 3.7% less than 1/16 unit a branch on the kit's models.

## 16. Constant inputs from the kit's tie cell did not simulate
- Seen: benches that hold the DAC at a fixed code with sky130_fd_sc_hd__conb_1 did not load.
- Cause: the kit's conb_1 is two sky130_fd_pr__res_generic_po resistors, and the kit's ngspice models
  hold no such subcircuit (models_global.spice names only its mismatch parameter).
- Fix: a kit inverter with its input on a rail stands for each constant (benches/model/blocks.sp);
  the flow's netlist has no constant outputs, so dcl_sync needs no tie cell.

## 17. The lock at 3.2 MHz, ff, -40 C ran to code 0 and never locked (logic bench)
- Seen: the first run of tests/logic_bench.tcl gave 39 cases and one failure: sync at 3.2 MHz with
  ff, -40 C's free-running parameters reached code 0 and locked never rose.
- Cause: that corner's ramp reaches vh in 172 ns at the reset code, so the lock point needs about
  0.515x of I_C0, one or two steps inside the rail. Each decision lands a cycle late, so the dither
  overshoots onto code 0, and the rule "a decision blocked by the rail is not clean" restarted the
  count of clean cycles at every overshoot.
- Fix: two blocked decisions running mean that the loop asks for a code out of range and end the
  count; one alone is the dither's overshoot and does not (flop blocked_last). After it the bench
  gives failures 0 and unknown_after_reset 0; with vn three units below vh (before note 21) that
  case locked after 20 cycles at code 0, with the ramp at 86.6 to 92.1% of vh - vl at the sync edge. Lock takes 10 to 20 cycles over all corners;
  at ss, 125 C, 5.6 MHz the ramp is at 79.3 to 99.2% at the edge (the bench does not check it).
- The added flop takes dcl_sync to 89 cells after synthesis and 90 after the flow (logic/flow.tcl,
  this issue's run), over the 80-cell budget; kept pending.

## 18. Every flop of the logic flipped at once in the sync and ripple runs (a simulation fault)
- Seen: the first sync run at tt (schematic) stopped at -40 C at 0.71 us, before any sync edge, with
  "too many iterations without convergence"; the same deck run alone gave locked high for one period
  there. The first ripple run at tt gave periods of 145 ns instead of 261 ns from 2.1 us on at 16 MHz,
  125 C (spread 55%), and 21% at -40 C; the same pass run alone did not.
- Cause: a single 0.5 ns time step across a clk edge of 0.1 ns. At that step every flop of dcl_sync
  (began_accept, clean_count, holdover, the code register) went from 0 to 1 within 0.3 ns of the clk
  fall, with all their inputs low: ngspice's truncation check at its default trtol of 7 let the Newton
  solution jump to another state of the flops' loops. With holdover set, the code is free and reads
  127, decoded as 95: 1.8x the current, 145 ns.
- Fix: trtol 1 in the three benches that run the logic at a 0.5 ns step limit (sync, sync_abuse,
  ripple). The same 1 us at -40 C then ran with no flop moving, in 63 s against 81 s for a 0.2 ns
  step limit at trtol 7, which also holds. The benches with the default step limit (0.1 ns) were not
  touched.

## 19. Supply ripple near the switching frequency moved the period (review S6)
- Seen: with 20 mV of sine on vdd the ripple bench (schematic, tt) spread 10 consecutive periods by
  2.9 to 3.1% before any change, against 0.04% for the static change from 1.62 to 1.98 V.
- Cause: two paths, each from vdd into the mirror currents. The OTA's divider tap vthrd, 133 kohm up
  the divider, takes vdd through the n-well of the output-side pair's gates, so pg tracked a ripple at
  1 to 4 MHz only to 91% and the mirror currents moved by 0.7% per 10 mV. vh - vl follows the string
  current at once, while the ramp integrates the capacitor current over the period, so a current
  modulation does not cancel within one period.
- Attempt 1, vh filter alone (1.25 pF from vh to vl, 100 ns with R2 + R4): 0.94%.
- Attempt 2, vthrd bypass alone (5 pF): 0.68%.
- Attempt 3, both (vthrd 2 pF, 270 ns with the divider; vh 1.25 pF): at most 0.28% at tt and 0.36%
  at ss_lowrc in the runs of that change. The filter sits from vh to vl, so vh still rides on vl when
  the reset or the code moves it.
- Result: ripple_spread_pct 0.158% (-40 C) and 0.108% (125 C) at tt, schematic, at trtol 1 (note 18;
  this issue's run of ripple at tt). The earlier figures at the default trtol were taken with the
  step control that note 18 found at fault, so they are an upper bound.

## 20. islope: no input pair follows the ramp from 0.2 to 1.0 V at 1.62 V, ss, -40 C
- Seen: the plan's amplifier with its pair on the ramp itself ran out of tail headroom at the ramp's
  top (pfet pair) or at its valley (nfet pair) at ss, -40 C, 1.62 V.
- Fix: a capacitive divider (52 fF over 162 fF) copies the ramp above its valley, scaled to 0 to
  0.2 V, on d; the amplifier's pfet pair sits at 0 to 0.2 V, where it keeps its tail in saturation at
  every corner, and forces d across 10 kohm of string units; a matched copy sources islope. During the
  reset d is shorted to s, so the loop restarts balanced, and the amplifier's output g is held at a
  replica's gate voltage so that the next ramp starts at once. headroom_slope (VDS - VDsat of the
  block's devices, ramp at top and valley, islope into 1.0 V) stands for the choice.
- The slope bench's first runs read a few tenths of a microampere of ringing on the current into
  Csense as deviation from the line; the bench integrates with gear.
- The amplifier's mirrors are small (their poles near 1 GHz), so their mismatch (about 18 mV sigma at
  the input) is the block's weak point; the islope rows are run without mismatch, and islope's offset
  under mismatch is open for the next issue.

## 21. The lock sat on the lock-amplitude row's lower limit
- Seen: sync_range at tt (schematic) locked at 3.2 MHz with the ramp's swing in a locked period at
  84.7 to 90.6% of the free-running swing, under the 85% limit; at 4 MHz it gave 85.8 to 90.7%.
- Cause: the loop holds the ramp at vn at the sync edge (less cmp_near's delay times the slope).
  With vn three of the string's 24 units below vh, that is 87.5% of vh - vl, and the free-running
  swing is about 3% more than vh - vl (cmp_hi's delay times the slope, and the switch's charge
  injection under vl), so the lock centred on 85% of the free-running swing. At 3.2 MHz the slope is
  lower and vl with it (I_C R3 falls with the code), which moves the lock lower still.
- Fix: vn two units below vh (91.7% of vh - vl). The logic bench with the model's VN moved the same way
  gives the ramp at the edge 89.4 to 98.8% of vh - vl at 3.2 and 4 MHz at every corner (87.0 to 93.1%
  with three units), and up to 105% at 5.6 MHz at ss, where the sync edge comes during cmp_hi's delay
  (the edge still ends the ramp: no slip in the model).

## 22. The whole sign-off ran for hours with the logic at transistor level
- Seen: with dcl_sync's 89 cells in every run of the macro, osc at one corner took over 5 minutes
  on a loaded machine, and the first whole `signoff run` of this issue had finished only osc's nine
  runs after 25 minutes; CI must stay under 30.
- Fix: every transient bench of the macro runs with KLU, trtol 1 and a 0.5 ns step limit (the block
  benches of the model, which time ns delays, keep the default). osc at tt, schematic: 4.0581 MHz in
  97 s against 4.0593 MHz in 168 s with KLU alone and 4.0552 MHz at the default settings; duty
  97.65 / 97.64 / 97.63%, nonlinearity 0.549 / 0.543 / 0.522%, ramp_slope_err 1.417 / 1.426 / 1.466%
  (one run each, the same netlist).

## 23. cmp_hi's noise bandwidth halved on extraction (jitter bench)
- Seen: the first release's jitter bench found cmp_hi's noise bandwidth 23.6 MHz on the schematic
  and 2.1 MHz on the leaves' extraction, and the estimate 183 against 95 ps.
- Cause: the bench linearised cmp_hi at its trip point, where its inverters have a gain of about
  1,500. The extracted cell's sub-femtofarad couplings from out, yb and y2 back to the first stage
  close a loop at that gain, which exists only within microvolts of the trip point, and its pole
  narrowed the response; the ramp crosses those microvolts in picoseconds. Neither figure was the
  comparator's own, and the extracted one was the further off.
- Fix: the bench linearises each comparator 1 mV past its trip point, where the inverters are
  saturated, and takes the noise at the second stage (cmp_hi's y, cmp_lo's o2). In the runs of that
  change the -3 dB bandwidth of cmp_hi's first stages came to about 22 MHz on the schematic and 14 MHz
  extracted.
- Open: on the second release's circuit the bench stops at its own checks (this issue's run at tt,
  schematic: the capacitance probe reads 48.9 pF where C is 2.44 pF, with or without dcl_slope on
  the ramp, and neither comparator's output is saturated 1 mV past the trip point that the bisection
  gives, which sits 183 mV (cmp_hi) and 864 mV (cmp_lo) from its threshold), so period_jitter has no
  figure; the cause is not found yet, and the row stands pending.

## 24. sync_range gave no figure at ff
- Seen: `make sync-corners` ran sync_range at ff with every row "not measured": the measure of a
  rising clk edge found nothing.
- Cause: the loop over the run's clk high times stopped only at a rising edge past the last fall; a
  run that ends on a fall asked for one rising edge more than there were.
- Fix: the loop stops at the run's last rising edge too. sync_range at ff then met every row (lock in
  23 and 10 cycles at 3.2 and 5.6 MHz, swing 86.4 to 94.2%; `signoff sim`, schematic).
- The last CI run (fresh clone of 8a21b32, every configuration at once) took 80 min 5 s, and
  startup's four runs, ten cases each, passed signoff's 30-minute time-out; startup now declares 60
  minutes in its [[bench]]. CI's time stays over its budget (pending ci_wall_time).

## 25. CI ran past its two hours: every transient ran to a fixed end
- Seen: `.ci/run` on db74ac1 (fresh clone, empty HOME, every configuration at once) took 153 min
  19 s; startup's four runs had not finished after 60 minutes, and the whole macro's spec step took
  8944 s. The same code's landing had passed in 3849 s: the run is near its limit whatever the
  machine's speed.
- Cause: each transient ran to a fixed end whatever its figures needed. startup ran each of its ten
  cases to the 3 us time-out (35 us of the macro a corner) where the cases start in 0.5 to 1.3 us;
  osc, supply and slope ran 1.6 to 1.8 us where their last figure is in by about 0.8 to 1.0 us at
  tt; ripple ran three frequencies of 4.2 us in one run where the twelfth edge comes by 2.9 us.
- Fix: those benches run in segments (`stop when time >`, then `resume` while the figures are not in)
  and end at the first pause past the last edge that a figure needs; startup ends a case at its third
  good edge, and a stuck case still runs to its time-out. ripple takes one frequency a run, swept by its
  row. `signoff sim` at tt, schematic, with other runs on the machine: startup 17.4 CPU min against 47.3
  before, every start time within 0.04 ns of before; osc ends near 0.8 us, not 1.6 us, at 4.0634 MHz;
  ripple 2.87 us of 4.2 us a run, and the spread 0.1798% against 0.1714% at 3.9 MHz, -40 C;
  supply_change 0.1502% against 0.1529%, islope_nonlin 0.258% against 0.255% (the pauses' breakpoints
  move the time steps).
- `.ci/run` on a3b5731 (fresh clone, empty HOME, 8 cores) then took 97 min 15 s and exited 0, with
  every row of the whole macro met (53 of 53) and startup's runs at 19 to 22 min each; the macro's
  runs took 741 min in all (sync 179, ripple 164, startup 80, headroom 59, osc_schematic 51), so CI
  stays over its 30-minute aim (pending ci_wall_time). The same benches on 498df70 took 81 min 24 s,
  53 of 53 rows met again.
