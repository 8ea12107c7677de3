# declivity-clock: benches

Every bench is a plain ngspice deck in benches/ that prints its figures as `name = number`, and
signoff holds those figures to the rows of its configuration. The macro's benches place it in the
fixture of benches/fixture.spice, which stands for the chip around it. The block benches in
benches/blocks/ place one block among the macro's other blocks, so that its inputs and loads are the
real ones. A failed measure voids a run, and a bench that checks its own setup quits with status 1
when a check fails.

## Fixture

| net | what the chip gives |
|---|---|
| vdd | {vdd} through 1 ohm of supply network from vsup, whose current is the macro's alone |
| vaux | the same voltage for what is not the macro (the bias generator and the clk load) |
| vref | 0.6 V (vref_in) through 10 kohm, the chip's reference divider |
| ibias | 2 uA (ibias_in) into the pin from vaux, with 10 Mohm in parallel (the generator's output resistance) |
| ramp | the PWM comparator's input gate (nfet W = 2, L = 0.5) and 50 fF (ramp_load) of wire |
| clk | the kit's sky130_fd_sc_hd__inv_2 and 20 fF of wire |

Each deck places the macro itself as `Xdut vdd 0 vref ibias ramp clk CELL`. vref_in, ibias_in and
ramp_load are parameters that only `make sensitivity` moves.

## osc, osc_schematic and osc_leaves

These run the macro to steady state and measure three whole periods. osc runs `declivity` as
configured (extracted once drawn), osc_schematic runs `declivity_schematic`, and osc_leaves runs the
top's schematic with one leaf extracted. Each drawn leaf's own configuration lists that leaf alone, so
signoff drops the deck's copy of it and puts in its extraction. The top there is declivity_schematic
with its wire loads, so the leaf's own wiring on the top's nets counts twice (for the core about 4.5%
of the period: 3.764 against 3.942 MHz at tt, design note 9).

The run starts from the operating point with only the ramp (at vl) and the latch's q (reset, switch off,
clk high) set by .ic. Cycle 1 settles, and cycles 2 to 4, between rising clk edges 1 and 4 at vdd/2, are
measured in benches/osc_measure.inc. Each figure is the worst of the three cycles unless the table says
otherwise. The run goes in segments: it pauses at 0.6 us and every 0.1 us after, and ends at the first
pause 40 ns past the fourth rising clk edge, or at 4.4 us (down to about 1 MHz), so a slow macro prints
its frequency and misses its row instead of voiding the run.

| figure | measured as |
|---|---|
| freq_mhz | 3 / (t_rise4 - t_rise1) |
| max_duty_pct | clk high time over its period, clk being high while the ramp charges |
| clk_low_ns | clk low time, the reset pulse as clk shows it |
| nonlin_pct | the ramp's largest deviation between its 10% and 90% points from the straight line through them, in % of its peak-to-peak amplitude |
| idd_ua | the current of vsup alone, averaged over the three periods |
| ramp_valley_v, ramp_peak_v | the ramp's least and greatest value |
| ramp_dip_mv | how far the ramp falls below its value at clk's rising edge within 40 ns after it, 0 when it rises monotonically from the start of the on-time |
| vl_bounce_mv | the peak of vl during the reset above its value 5 ns before clk's falling edge, which is before the switch closes |
| ramp_slope_err_pct | the ramp's slope over 4 to 6% of the period against its slope over 40 to 60%, as a magnitude |

The deck copies vl to vl_probe with a B source, so that the measurement reads no inner node itself.

## supply

The deck runs the macro twice, with the whole supply (vsup and vaux) at 1.62 V and then at 1.98 V. The
corner's own {vdd} is only printed, as vdd_corner_v. Each run starts as osc does and measures three
periods after the first, with edges at half the run's supply. Each run goes in segments as osc's
does and ends 40 ns past the fourth rising clk edge, or at 1.6 us.

| figure | measured as |
|---|---|
| f_1v62_mhz, f_1v98_mhz | frequency at each supply, 3 / (t_rise4 - t_rise1) |
| clk_low_1v62_ns, clk_low_1v98_ns | the longest clk-low time of the three cycles |
| fchange_pct | 100 abs(f_1v98 - f_1v62) / f_1v62, so a fall and a rise of one size give one figure |
| q_after_rn_1v62_ns, q_after_rn_1v98_ns | the longest time from r_n's fall to q's fall (the switch turning off), the first q fall after clk's fall being taken |
| sn_at_rn_1v62_v, sn_at_rn_1v98_v | the lowest level of s_n at r_n's fall |

A q that falls while r_n is still high gives a negative time. An s_n near 0 at r_n's fall means that
cmp_hi had not yet released when the reset ended, the both-low case that the reset-dominant latch must
win.

## drift

The deck sets the temperature itself (option temp) and runs the macro at -40, 27 and 125 C at typical
process and supply, each run as osc does. It prints f_m40_mhz, f_27_mhz and f_125_mhz, and drift_pct,
the whole spread 100 (f_max - f_min) / f_27 over the three temperatures, whichever end is high.

## startup

Ten cases, one transient each, in one deck:

- ramp0, rampmid, ramphi and rampvdd start the ramp at 0, 0.6 V, 1.2 V (above vh) and {vdd}, each with
  the latch reset (q = 0, switch off, clk high) and set (q = {vdd}, switch on, clk low). Only the ramp
  and q are set by .ic, and every other node comes from the operating point.
- supply and supply_late_reset ramp vsup, vaux and the ibias current linearly from 0 to {vdd} (and 2 uA)
  in 2 us, with vref at 0.6 V and rst_n low until 50 ns (supply) or 1 us (supply_late_reset) after the
  ramp's end. Nothing is forced. A plain .op at zero supply, which ignores .ic, gives the free operating
  point, and the .ic parameters are set to its own ramp and q, so the .ic line forces nothing.

A good start is three consecutive rising clk edges after the case's start t0 (0, or the later of the
time v(vdd) first reaches 99% of {vdd} and the reset's release), whose two periods each lie between
1/5.6 MHz and 1/2.8 MHz, and in each of those two cycles the ramp falls below the macro's own vlt and
rises above its own vh, all within 3 us of t0. Two edges are not a start, because a ramp at vdd fires
cmp_hi once, the switch shorts C and clk rises. The transient runs in segments: it pauses 0.5 us after
the case's release (0 for the forced cases, the reset's release for the supply cases) and every 0.1 us
after that, checks for a start on what it has run, and goes on only while there is none, so a case that
starts ends within 0.1 us of its third edge and a stuck one runs to its 3 us time-out. A case also fails
when its initial state is not the one it names (ramp and q within 5 mV of their .ic at t = 0, clk high
or low as the latch state says), or when its transient stops early.

| figure | meaning |
|---|---|
| stuck_starts | the cases of 10 that failed, a case that the loop did not reach counting as failed |
| cases_run | 10 |
| ok_CASE | 1 or 0 |
| start_ns_CASE | t0 to the third edge (the end of the second full cycle), 3000 where stuck |
| ramp0_v_CASE, q0_v_CASE, clk0_v_CASE | the state at t = 0 |
| setup_ok_CASE, edges_CASE, end_*_v_CASE | where stuck, the setup check, the rising edges counted after t0, and ramp, clk, q, vh and vlt at the timeout |

The edge times ta, tb and tc are expected to fail in a stuck case (may_fail in the configuration).

## ota_loop

The reference loop runs from dcl_ota's output pg through dcl_core's reference leg to rtop, through R1
in dcl_ota to fb and back into the OTA. We break it at rtop, between the mirror's reference drain
(driver side, rtop_c) and R1 (load side, rtop_o), so that each side keeps its real load. Two AC runs
at one operating point inject a series voltage (Tv) and a shunt current (Ti), and

    T = (Tv Ti - 1) / (Tv + Ti + 2)

is the loop gain with both sides loaded (R. D. Middlebrook, "Measurement of loop gain in feedback
systems"). The ramp leg is held at mid-ramp through 1 kohm. The comparators' gates on vh, vlt and vl
are a few fF and are left out. It prints pm_deg, ugf_mhz and loop_gain_db (the loop gain at 100 Hz).

## jitter

ngspice has no periodic steady-state or periodic noise analysis, and its devices make no noise in a
transient. The period jitter printed here is therefore an estimate. We freeze the circuit at the
operating points that set each part of the period, take the spectra of its real noise sources (every
MOS, the kit's poly resistors and the fixture's resistors) from .noise, and turn them into a time
error by arithmetic. Every step is .op, .noise or arithmetic, and no transient is run.

### Method

One period, between clk falling edges, is T = t_reset + t_charge + t_d. The charge starts at the end
of the reset (ramp = vl) and ends where the ramp crosses vh, and t_d is cmp_hi's decision after that
crossing. Each part depends only on noise within its own period, because the reset erases the ramp.
This is period jitter, with no accumulation from one period to the next. The crossing comes when u,
the voltage Q/C across C from vl to the ramp, reaches vh - vl (the ramp rides on vl through C), so

    dt = [ C dv_th(t) - dQ(t) ] / I_C,    dQ(t) = integral of i_n over the window (t - T_c, t)

The parts are:

- Charge. i_n is the current noise of the capacitor leg (its own mirror units, and the noise on pg
  from the OTA, R1, the reference leg, the bias and vref). An ammeter senses it with the ramp held at
  a fixed voltage above vl. A bench network (integrator, ideal delay line of T_c, difference) builds
  the window integral, which is exact for a rectangular window and includes flicker noise.
- Threshold. The noise of vh - vl (string leg, R2 + R4, noise on pg) and cmp_hi's own input noise,
  both seen through cmp_hi's small-signal response at its trip point.
- Coherence. Noise on pg moves I_C and I_S together. Slower than 1/T_c it cancels in T, because the
  period is ratiometric, but near 1/T_c and above it does not. The charge and threshold parts are
  therefore not summed in power. We add the windowed charge voltage dQ/C in series with cmp_hi's
  input, and one .noise at cmp_hi's output gives both parts with their correlation.
- kT/C. The switch leaves kT/C on C when it opens, once a period.
- Reset. cmp_lo's input noise and the noise of vlt - vl, over the slope at which the switch pulls the
  ramp through vlt, (vlt - vl)/(R_on C), with R_on of the latch's switch turned on.

    period_jitter_est_ps = sqrt(coherent^2 + ktc^2 + reset^2)

The window is the true charge time, T_c = integral of C(u) du/I_C(u) from u = 0 to vh - vl, by the
trapezoid rule over 9 points. At each point I_C comes from the ammeter, and C is the small-signal
capacitance of u from a test current into the ramp with vl at AC ground and the hold opened by 1 kH,
as 1/(2 pi f |Z|) averaged over 0.2 to 0.5 MHz. There the mirror's output conductance is below 0.2% of
the capacitor's, so C is the slow ramp's quasi-static value. dQ is turned into volts with C at the
crossing, which is above C's mean because cmp_hi's input pair is on there. Even slow noise on pg
therefore does not cancel fully, as in the circuit, where T = C (vh - vl)/I_C holds only for a
constant C. C at mid-swing sets kT/C and the reset's slope. Every jitter spectrum runs from 100 Hz to
10 GHz at 50 points a decade. At 100 a decade the figures change by less than 0.1%.

### Circuit

The blocks are placed one by one as osc/declivity.spice wires them, because vl must be a node of the
bench (the ramp is held from it). Only the top's own routing gets wire loads, small ones, because the
leaves come extracted in CI with their own wiring. The latch is the real one, held in reset (r_n at 0,
switch off, clk high), which is the charging state. cmp_lo's output is loaded by copies of the latch's
r_n gates. The comparators have their own ideal supply. At the trip point their inverters draw crowbar
current, and through the fixture's 1 ohm that would close a small-signal loop (supply, mirror, vh,
comparator) which the oscillator does not have, since its inverters switch in picoseconds.

A second cmp_hi, with its own dcl_bias, ideal inputs and a reset latch's s_n input as its load, gives
the comparator's noise alone. A third latch, set, with vlt - vl across its switch and its source at vl
plus the bounce that osc prints at tt, gives R_on. One string unit against an ideal resistor checks
that the kit's poly resistors make noise in .noise, and the ideal resistor's 4kTR gives kT at the
run's temperature.

### What the estimate leaves out

- Cyclostationarity. Noise is taken at fixed operating points (the ramp at mid-swing for the charge
  part alone, cmp_hi's trip point for the coherent part, cmp_lo's trip point for the reset), whereas
  the mirror's VSD sweeps 0.8 V and the comparators are saturated for most of a period.
- The comparators' large-signal behaviour. Each is linearised 1 mV past its trip point, and its small-signal
  response there weights the noise (cmp_hi_enbw_mhz is that noise bandwidth, of the order of 1/(2 pi)
  over its decision time of a few ns). The real ramp crosses the amplifier's linear range (a few mV)
  in about 1 ns, faster than its time constant of about 5 ns, which may widen the band that counts.
- The chip's reference and bias generator beyond the fixture's resistors, which are ideal sources.
- Noise slower than 100 Hz (a record of about 40 000 periods), which is frequency wander, not period
  jitter. The supply's and the substrate's noise, ideal here but for the fixture's resistors. The
  noise of the latch, the switch driver and the clock buffer, which is sub-ps because sqrt(kT/C) of a
  10 fF node over a 10 V/ns edge is below 0.1 ps a gate.
- Flicker noise of res_high_po, which the kit models with thermal noise only.

### Figures

| figure | meaning |
|---|---|
| period_jitter_est_ps | the estimate, left out when jitter_fails is 1 so that the row fails |
| jit_charge_threshold_ps | charge and threshold together, coherent |
| jit_current_ps | the charge part alone |
| jit_threshold_ps | vh - vl and cmp_hi together, window off |
| jit_vh_ps, jit_cmp_hi_ps | vh - vl alone, cmp_hi alone |
| jit_ktc_ps, jit_reset_ps | kT/C, the reset |
| jit_powersum_ps | the parts summed in power as if independent |
| slope_v_per_us, ic_ua, c_pf | at the crossing |
| c_mid_pf, tc_ns, ron_ohm, reset_slope_v_per_ns | mid-swing C, the window, R_on and the reset's slope |
| cmp_hi_enbw_mhz, cmp_hi_offset_mv, cmp_lo_offset_mv | cmp_hi's noise bandwidth and both trip offsets |
| res_noise_ratio | the kit resistor's noise over 4kTR, 1 when poly resistors make noise in .noise |
| jitter_fails | 0, or 1 when a check of the setup failed |

## sync and sync_range

After rst_n rises the macro free-runs from a ramp at vl; sync starts at 1.2 us (at least three
free-running periods at every corner) at fsync through 1 kohm with 2 ns edges, runs until locked
rises (at most 64 cycles, else lock_cycles is 99 and the run fails) and 8 cycles more, then is held
low for four periods. The deck stops the transient on locked and on a time node, so that it runs only
as long as the lock takes. Figures: lock_cycles; over the 8 locked cycles, sync_delay_ns (the sync
edge's 0.9 V crossing to clk's fall), slips (periods more than 1 ns off the sync period),
lock_amplitude_pct (the ramp's swing in that period over the free-running swing, lowest and highest
printed), lock_duty_pct; holdover_ratio (the first period after sync stops over the sync period);
min_high_ns over the whole run. sync runs fsync = 4 MHz at every corner and both temperature ends;
sync_range is the same deck at 3.2 and 5.6 MHz.

## sync_abuse

Sync held high, then 1 MHz, then 10 MHz, then idle for 1.2 us, then a 20 ns glitch half a period after a
clk rise, then idle. Figures: min_high_ns and max_period_ns over the whole run, stuck (1 when clk
stops for more than 1 us), idle_return_error_pct (the periods before the glitch and the fourth to
sixth after it, against the free-running period).

## slope

The free-running macro, islope into the fixture's 10 kohm with 1 pF, then into 1.0 V through 2 ohm;
three whole periods after the first, each run ending 40 ns past the fifth rising clk edge (segments as
in osc), or at 1.8 us. Figures: islope_peak_ua (the largest of the three peaks; the smallest is printed
beside it), islope_nonlin_pct (the largest deviation from the line through the 10% and 90% points of the
ramp, against the ramp's voltage, over the peak), islope_reset_ua (15 ns after clk falls;
islope_reset_line_ua is what the ideal line gives there, as the next ramp has begun), load_shift_pct
(the frequency between the two loads). Gear integration: the trapezoidal rule rings on the current into
Csense.

## ripple

20 mV of sine on the macro's supply (vsup) at fripple, which the row ripple_spread sweeps over 1, 3.9
and 16 MHz, one run each; ten whole periods from the second rising clk edge. ripple_spread_pct is
(max - min) / mean of those periods. trtol 1 with a 0.5 ns step limit (design note 18).

## logic

tests/logic_bench.tcl compiles model/declivity.sv (with dcl_sync's RTL inside) and tests/logic_tb.sv
in Icarus and runs it. Cases: lock at 3.2, 4 and 5.6 MHz with each corner's free-running parameters
(tests/logic_tb_pkg.sv), at most 64 cycles and every edge taken once locked; sync held high, 1 MHz,
10 MHz, a 20 ns glitch, then idle (no clk high under 15 ns, no period over 1 us, the reset code after
an unlocked loss); cmp_near switching at the sync edge (no code jump); the reset test (any unknown
value of clk, locked or the code after reset). It prints failures and unknown_after_reset; a failed
case stays in and is listed.

## flow

logic/flow.tcl runs the kit's stock OpenROAD flow on dcl_sync (logic/config.mk: sky130hd, slow and
fast Liberty corners, a 5% derate in logic/dcl_sync.sdc) and prints violations (the detailed router's
DRC count plus antenna violations), the setup and hold slack at the slow and the fast corner (the
final database read again with each corner's Liberty), and the cell count less taps and fill.

## model

A command bench (model/model_bench.tcl) that signoff runs once a corner with the configured netlist.
It reads the top's own wiring capacitance on each inter-block net from the netlist (the flat top's
parasitics on the net less those that the blocks' extractions hold on their ports; 9 fF on ramp at
tt) and adds it to the block run as capacitors to ground. It then runs three simulations, any failure
of which ends the bench with status 1:

1. benches/model/blocks.sp: the extracted blocks wired as in the macro, with the latch's s_n driven
   by a source instead of cmp_hi (cmp_hi drives a second latch input as its load). Pass 1 charges the
   ramp from vl and finds when cmp_hi's output falls. Pass 2 fires the source at that time, so the
   reset, cmp_lo, the latch and the next charge run as in the macro, and every parameter is read in
   pass 2. vc is the voltage across C (ramp to vl).
2. The model, model/declivity.sv, in Icarus with those parameters (model/declivity_run.sv), three
   settling periods and ten measured.
3. benches/model/macro.sp: the extracted macro in its fixture, four whole periods after two settling
   ones.

| parameter | measured in pass 2 as |
|---|---|
| slope | 0.8 (VH - VL) over the time vc takes from 10% to 90% of VH - VL |
| vh, vlt, vl | v(vh), v(vlt), v(vl) when the ramp crosses vh on the next charge |
| t_hi, t_hi_rec | ramp above vh to s_hi low; ramp below vh to s_hi high |
| t_lo, t_lo_rec | ramp below vlt to r_n low; ramp above vlt to r_n high |
| tau | from vc's fall: the time from 50% of its peak to vlt - vl, over ln(0.5 peak / (vlt - vl)) |
| t_set | s_n low to the start of vc's exponential fall (the 50% time less tau ln 2) |
| t_rst | r_n low to the switch-off seen on C: vc's straight line through 15 and 30 mV, back to 0 |
| t_clk_f, t_clk_r | s_n low to clk low; r_n low to clk high |

The bench prints the parameters, the model's period and frequency (freq_mhz), both duties, the
transistors' period, and period_error_pct = 100 |T_model - T_transistors| / T_transistors.

tests/model_blocks_test.tcl runs blocks.sp on stand-ins with known parameters
(tests/cases/model_stubs.spice: ideal current into 30 pF, lossless lines of 7 and 4 ns as the
comparators' delays, a 10 ohm switch, RC delays in the latch) and holds each printed parameter to
its answer; a cmp_hi that never fires must give no parameter. tests/model_bench_test.tcl checks the
period error in both orders, the figure parser against missing, garbled and repeated figures, and
the wiring capacitance on a small netlist.

## headroom

The oscillator has no DC state, so the bench holds the ramp and takes one .op a point, on
declivity_schematic (the bench reads device probes, which an extraction renumbers). For each block it
prints the least VDS - VDsat over the devices that must stay saturated and over the points where the
block is judged. ngspice gives both terms type-normalised, so the same expression holds for a pfet and
a reversed device comes out negative.

| point | name | state |
|---|---|---|
| 1 | top | ramp = vh + 20 mV, the capacitor leg at the ramp's top with the comparator's overshoot |
| 2 | hi_trip | ramp at cmp_hi's static trip, where y crosses vdd/2 (13 bisection steps over vh +- 30 mV) |
| 3 | lo_trip | ramp at cmp_lo's static trip, where o2 crosses vdd/2 (vlt +- 40 mV) |
| 4 | lo_vl015 | ramp = vl + 0.15 V, the top of cmp_lo's input range with the bounce, pair steered |
| 5 | lo_bounce | vl lifted 0.15 V by a current into it, vlt and vh riding on it, ramp at cmp_lo's trip |

| figure | devices | points |
|---|---|---|
| headroom_bias_v | MN0, MN1, MP0 | all |
| headroom_ota_v | MT, MP1A/B, MP2A/B, MN1, MN2 | all |
| headroom_ota_out_v | MP2A/B and MN2, how far pg can move | all |
| headroom_core_v | MA1 to MA4, MB1 to MB4, MC1 to MC4 | 1 to 4 |
| headroom_cmp_hi_v | MT, MN1, MN2, MP3, MP4, MN6 | 2 |
| headroom_cmp_lo_v | MT1 to MT4, MP1, MP2, MN1, MN2, MS1 to MS4 | 3 to 5 |

The resistors, MCC (a capacitor with no current), the core's dummies (off), cmp_hi's MP5 and cmp_lo's
MN5 and MN6 (gain devices whose drains swing rail to rail), the inverters and the latch are left out.
cmp_hi is judged at its trip alone, because at any other ramp the pair is steered and the mirror load
or the second stage leaves saturation by design.

For information it also prints headroom_cmp_hi_top_v (cmp_hi at point 1, past its trip),
headroom_core_bounce_v (the mirror bank at point 5), pg_v, fb_v, rtop_v, vh_v, vl_v and vlt_v at point
1, trip_hi_mv, trip_lo_mv and trip_lo_bounce_mv (ramp minus threshold at each static trip), vl_lift_v,
servo_err_max_mv (the OTA's largest abs(fb - vref/3)) and ops_converged (5). Lines that name the
limiting device of each figure, with its point, VDS and VDsat, are text and no figure.

How the bench holds the oscillator still:

- The ramp is held from vl, not from ground. In the oscillator the capacitor leg's current flows
  through C into vl and on through R3, so VL = (I_S + I_C) R3. Held from ground, I_C would leave
  through the source, and vl, vlt and vh would all sit I_C R3 (about 0.1 V) low.
- r_n is held at 0 V, so the reset-dominant latch keeps the switch off. Left alone with the ramp above
  vh, the latch would set and the switch would drag vl. cmp_lo's last inverter then drives into the
  source, a few hundred uA and 0.4 mV across the fixture's 1 ohm.
- Transient op is off, so an .op that fails is an ngspice error and voids the run. Each .op also sets
  Vtag to its point's number, and the bench quits with status 1 unless the plot it reads carries that
  number and the current held at the ramp equals the capacitor leg's.

## cmp_hi block bench

benches/blocks/cmp_hi.sp runs dcl_cmp_hi among the macro's own blocks, so that its input is what the
oscillator gives it. It reads device probes, so it runs with `--schematic` (make crossings does).

- dcl_bias, dcl_ota and dcl_core give the real ramp (I_C into C at the corner's slope, 2.3 to
  4.5 mV/ns), the real vh with its own impedance riding on vl's bounce, and vl.
- s_n drives the latch's set input, with the Miller charge of q rising, and the latch's own switch
  dumps the ramp to vl with the real driver, R_on and bounce.
- dcl_cmp_lo loads ramp, vlt and pb, and its output ends the reset as in the oscillator. With
  ideal_lo = 1, r_n comes instead from an ideal comparator (ramp > vlt, both edges delayed by tdlo,
  cmp_lo's budget) and dcl_cmp_lo drives 5 fF alone.
- The fixture's ramp and clk loads and the top's wire loads are in place.
- The comparator has its own supply (its current is idd_ua), and everything else is on vaux.

The .ic holds the ramp at 0.5 V, so I_C leaves through it and vl and vh start about 0.1 V low. Cycle 1
settles them with a real reset and valley, and cycle 2 is measured. Times are in ns.

| figure | measured as |
|---|---|
| delay_ns | ramp rising through vh to s_n falling through vdd/2, the set edge of the period |
| delay_amp_ns | the same to y rising through vdd/2, the amplifier's part |
| recover_ns | ramp falling below vh (the dump) to s_n back above vdd/2 |
| recover_amp_ns | the same to y falling through vdd/2 |
| slope_mv_ns | the ramp's slope over the 10 ns before it crosses vh |
| overdrive_mv | ramp - vh at s_n's fall |
| peak_mv | the ramp's peak above vh |
| idd_ua, idd_q_ua | supply current over one whole period, and quiescent from 60 to 40 ns before crossing 2 |
| delay_budget_ns, recover_budget_ns, idd_budget_ua | the block budgets (3 ns, 8 ns, 40 uA) |
| delay_margin_ns, recover_margin_ns | budget minus figure, negative when missed |
| vos_mv | static trip offset, ramp - vh where s_n crosses vdd/2, the ramp held from vl and r_n held low, by bisection of .op |
| hr_tail_v to hr_mp5_v, hr_min_v | VDS - VDsat at that trip, and the least over MT, MN1, MN2, MP3, MP4 and MN6 |
| v_x_v, v_tail_v, v_y_v, vh_v, vl_v, vlt_v | node voltages at the trip and at the first .op |

The bench also checks its sentinels, s_n's chatter and the transient's length. A missed budget is a
figure, not a failure.

## cmp_lo block bench

benches/blocks/cmp_lo.sp runs dcl_cmp_lo the same way, through the reset's dump and the ramp's rise
through vlt. The switch dumps the ramp from vh plus overshoot (about 1.0 V) to vl in under 1 ns and
holds it there, I_C R_on above vl, until r_n falls. dcl_cmp_hi's output starts the reset as in the
oscillator, so the dump comes when it does there and cmp_hi's second stage kicks nb (and through
dcl_bias pb, which sets cmp_lo's currents) before it. With ideal_hi set to 1, s_n comes from an ideal
comparator instead, and the dump then comes before dcl_cmp_hi has decided, without its kick.

| figure | measured as |
|---|---|
| delay_fall_ns | ramp falling through vlt to r_n falling through vdd/2, the edge that ends the reset |
| delay_fall_amp_ns | the same to o2 rising through vdd/2 |
| delay_rise_ns | ramp rising through vlt after the reset to r_n rising (r_n must be high before the ramp reaches vh) |
| dump_ns | ramp falling through vh to ramp falling through vlt |
| overdrive_mv, trip_rise_mv | vlt - ramp at r_n's fall, ramp - vlt at r_n's rise |
| vl_bounce_mv | vl's peak during the reset above its value at s_n's fall |
| ron_drop_mv | ramp - vl 0.2 ns before r_n falls |
| slope_mv_ns | the ramp's slope over the 10 ns before crossing 2 |
| idd_ua, idd_q_ua | supply current over the whole period, and over the 10 ns before crossing 2 |
| delay_budget_ns, idd_budget_ua, delay_margin_ns | the budgets (3 ns, 40 uA) and 3 ns - delay_fall_ns |
| window_mv | vlt - vl, the reset window, at the first .op |
| offset_sys_mv | static trip, ramp - vlt where r_n crosses vdd/2, by bisection of .op |
| window_margin_mv | window_mv + offset_sys_mv - ron_drop_mv, the overdrive left to end the reset, in which six sigma of mismatch must fit |
| hr_tail_v, hr_pair_v, hr_load_v, hr_src_v, hr_min_v | least VDS - VDsat of MT1 to MT4, MP1/MP2, MN1/MN2 and MS1 to MS4 at the trip |
| hr_*_bounce_v, vl_lift_mv | the same with vl lifted by the measured bounce, and the lift reached |
| v_tail_v, v_o1_v, v_o2_v, vh_v, vl_v, vlt_v | node voltages |

## latch block bench

benches/blocks/latch.sp drives dcl_latch through 1 kohm and a few fF from PWL sources with 100 ps
edges, into a 3.1 pF MIM capacitor precharged 0.8 V above vl (0.2 V through 10 kohm, 3 pF to vss) and
the kit's inv_2 with 20 fF on clk.

| time (ns) | event |
|---|---|
| 0 to 2 | reset, a defined start |
| 5 | s_n falls: set 1, the switch discharges the capacitor |
| 10 | s_n rises: hold |
| 15 | s_n falls again while set |
| 16 | r_n falls: both low, reset must win |
| 20 | s_n rises: reset by r_n alone |
| 23 | r_n rises: hold |
| 28, 31 | set 2, then hold |
| 34 | r_n falls with s_n high: reset 2 |
| 38 to 42 | hold |

Three more latches start with q = qb at 0, vdd and vdd/2 and their inputs at hold, and each must
resolve. Two operating points then give R_on (latch set, vl at 0.45 V, 1 mA through the switch) and
the off switch's drain load on the ramp. The run fails when a measure fails, or when R_on is over
80 ohm, a clk edge or the reset-to-clk delay is over 1 ns, the reset does not win, a start stays
unresolved, or clk glitches by more than 100 mV.

## Measurement tests

tests/meas_test.tcl checks the measurements of osc, supply and drift against known answers. `tclsh
tests/meas_test.tcl [OUTDIR]` runs from the project's root (OUTDIR defaults to build/tests). Each case
in tests/cases/meas_cases.tcl describes clk, ramp, vl, the latch's nodes and the supply current of a
stand-in for the macro, cycle by cycle, with one set of cycles for each supply or temperature that the
bench sweeps. The script writes the stand-in as a subcircuit `declivity` of PWL and B sources, runs
the real bench deck on it in ngspice with the fixture pointed at tests/cases/fixture_stub.spice and
{vdd} given as a .param, and compares each figure with the answer that it computes from the same
description, within 1% or a small floor for figures near zero.

| cycle key | meaning | default |
|---|---|---|
| t_ns, low_ns | period and clk-low time | required |
| vlo, vhi | ramp valley and top | 0.2, 1.0 V |
| bow | v = vlo + (vhi - vlo) (p + bow p (1 - p)), p the share of the charge time | 0 |
| dip_mv | how far the ramp falls in the first 4 ns after clk rises | 0 |
| bounce_mv | vl's bump during the reset above its rest | 0 |
| rn_lead_ns, q_ns | r_n falls this long before the next rising clk edge, and q this long after r_n | 1.5, 0.3 |
| sn_low_ns | s_n is low this long from 1 ns before clk's fall | 3.0 |

Values are chosen unequal, so that a swapped edge, a factor of 2 or a worst taken from the wrong end
shows. A case with expect = fail is a garbled input (too few edges, no clk), for which the deck must
report a failed measure or leave the figure out, never print a number as if it had measured one. The
script exits 1 when a case fails or ngspice is missing. A case named in tests/cases/known_misses.txt
is printed as a listed miss and does not fail the run.
