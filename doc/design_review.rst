declivity-clock: design review table
=====================================

Every finding of the project's design reviews: R1 to R8 from the review of the plan, C1 to C4 from the
second review of the plan, R9 to R12 from the review of the first transistor cut and of the layout,
extraction and model plan, S1 to S6 from the review of the second release's plan (sync and islope),
D1 from a review of the datasheet and README. State is one of: shown (a test or run shows the fix holds), open (not yet
shown), missed (shown not to hold, with its figure). "CI" means `signoff run signoff/declivity.toml`
as `.ci/run` makes it, on the commit that the README's results name; its rows run on the extracted macro
(osc, supply, startup, drift), on the leaves' extractions (ota_loop, jitter) or on the schematic
(osc_schematic, headroom), as each entry says. Figures of runs outside CI name their make target.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 19 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - Headroom at 1.62 V, -40 C: a PMOS pair at 0.6 V leaves its tail nothing; cmp_hi's NMOS pair
       under long-L diode loads and cmp_lo's pair at 0.4 V are marginal.
     - high
     - The OTA compares a tap one third up R1 with vref / 3 (design note 1); cmp_hi's loads are
       short-L pfets with degeneration; cmp_lo's pair is W/L 40/0.25 with its bulk on the tail and
       W/L 3/1 loads (note 6).
     - headroom bench, six project rows at every corner and both temperature ends (CI, schematic);
       `make crossings`.
     - shown: least VDS - VDsat 0.110 V (OTA tail, ss, -40 C), cmp_lo 0.130 V, cmp_hi 0.184 V, core
       0.365 V, bias 0.312 V, OTA output side 0.164 V.
   * - R2
     - The reset dumps the ramp node's capacitance into vl, a 10 kohm node: vl bounces, the switch
       loses drive and the reset stretches.
     - medium
     - C_vl from vl to vss: 9.1 pF (note 8), not the plan's 0.5 pF; R3 C_vl is 90 ns, not 6 ns, on
       purpose (notes 7, 8).
     - osc prints vl_bounce_mv and clk_low_ns; rows ramp_nonlinearity, ramp_dip and ramp_slope (CI,
       extracted).
     - shown: bounce 20 to 27 mV (budget 150 mV), nonlinearity at most 0.28%. The clk-low budget of
       8 ns is missed after extraction (9.1 to 12.9 ns, note 10); max duty still at least 94.0%.
   * - R3
     - With s_n = r_n = 0 a NAND latch lets clk rise with the switch still on.
     - high
     - Reset-dominant latch (AOI21 and NAND2); clk from the switch gate (note 3).
     - supply prints, at 1.62 and 1.98 V, the time from r_n's fall to q's fall and s_n's level then
       (CI, extracted); block bench latch forces the both-low case.
     - shown: q falls 0.10 to 0.19 ns after r_n at every corner and both supplies; s_n is already
       high (at least 1.53 V) when r_n falls.
   * - R4
     - cmp_lo's offset against the vlt - vl window can hang the reset for ever.
     - high
     - vlt - vl = 65 mV (R4 of 2 units against R3 of 3).
     - `make mc300` (osc_schematic, 300 samples at tt and at ss); `make startup-mc` (20 samples at
       ss); block bench cmp_lo prints the window margin.
     - shown: no hang in 300 samples at tt and 300 at ss (schematic of the drawn circuit), nor in 180
       start-up cases on mismatch (doc/sweeps.md); window margin 62.7 to 66.0 mV over the crossings.
   * - R5
     - The corners paired slow transistors only with slow passives, so max duty and supply change
       never met their worst case.
     - medium
     - The fourth locked corner ss_lowrc.
     - Every locked row at ss_lowrc (CI, extracted).
     - shown: ss_lowrc gives the least max duty (94.03% at 125 C) and the largest supply change
       (0.49% at -40 C).
   * - R6
     - The reset pulse's change over supply eats the supply budget.
     - medium
     - Comparators' second stages and the switch driver run on bias-set currents.
     - supply at all eight corner and temperature points (CI, extracted).
     - shown for the row: fchange_pct at most 0.49% against 1.5%. Missed: the budget t_d <= 2% of T
       (cmp_hi's delay alone 5 to 10 ns, note 5).
   * - R7
     - With tt at 4.0 MHz, ff cold lands 2% inside 5.6 MHz.
     - medium
     - C re-centred on the extraction so that tt sits inside 3.92 to 3.96 MHz (note 9).
     - freq_typ and freq_corners (CI, extracted).
     - shown: tt 3.941 MHz; 2.990 MHz (ss, 125 C) to 5.234 MHz (ff, -40 C), 6.8% and 6.5% inside the
       limits.
   * - R8
     - CI time about twice its 30-minute aim.
     - low
     - Benches start from the operating point and measure three whole periods; configurations run
       one after another, each using every core.
     - `.ci/run` prints its wall time.
     - shown: the whole CI run's time is in the README.
   * - C1
     - The ramp must start the on-time at its valley: a clk that rises while the switch is still
       turning off lets the ramp fall after the on-time has begun.
     - medium
     - clk taken from the switch gate through a buffer whose first stage flips only below about 0.6 V.
     - rows ramp_dip (CI, extracted, every corner and temperature) and ramp_dip_schematic (CI,
       schematic, tt); fault latch_clk_from_qb.
     - shown: ramp_dip 0 mV everywhere; the fault gives 5.5 mV and is caught.
   * - C2
     - A reference loop out of regulation hides from the frequency rows, since I_ref cancels.
     - medium
     - Rows on the ramp's valley and top; the OTA's output side has its own headroom row.
     - rows ramp_valley, ramp_peak (CI, extracted), headroom_ota_out (CI, schematic).
     - shown: valley 0.185 to 0.190 V, peak 1.010 to 1.027 V.
   * - C3
     - Changes held to a lone maximum must be magnitudes, or a negative change passes.
     - medium
     - fchange_pct is 100 abs(f(1.98 V) - f(1.62 V)) / f(1.62 V); the model's period error will be a
       magnitude too.
     - tests/meas_test.tcl, cases supply_fall and supply_rise (the same two frequencies in both
       orders).
     - shown for supply; open for the model (not built).
   * - C4
     - Two clk edges are not a start.
     - medium
     - A start counts after two consecutive full charge-and-reset cycles with periods inside the
       limits; a 3 us time-out counts as stuck.
     - startup (CI, extracted); `make startup-mc`.
     - shown: 0 stuck of 9 cases at each corner; slowest start 1307 ns (supply ramp).
   * - R9
     - The ramp's slope early in the on-time is low (17% under mid-ramp at 5% of the period) while vl
       recovers with R3 C_vl = 30 ns.
     - medium
     - C_vl from 3.0 to 9.1 pF, so vl's bounce is a third and its recovery slower than a tenth of the
       period matters (note 8).
     - osc prints ramp_slope_err_pct; project row ramp_slope at most 5% at every corner and both
       temperature ends (CI, extracted); tests/meas_test.tcl, case osc_slow_start.
     - shown: at most 1.84% (ss_lowrc, -40 C), from 18.5% at tt before.
   * - R10
     - Benches that read device probes fail once a leaf is drawn, since extraction renumbers devices.
     - high
     - headroom instantiates declivity_schematic, whose subtree stays on the schematics. The block
       benches instantiate blocks one by one with their own supplies and ideal neighbours, which the
       whole-macro wrapper cannot give; they read probes, no row uses them, and they are run with
       --schematic (`make crossings`).
     - headroom rows in CI (schematic); `make crossings`.
     - shown: headroom runs on the schematic with every leaf drawn; CI runs no block bench.
   * - R11
     - A kind-analog configuration with tt alone is refused, and one that lists only its own cell
       cannot run osc.
     - medium-high
     - Each drawn cell's configuration declares tt, ss and ff, lists its own cell with its layout and
       runs osc_leaves, a deck that includes the top's schematic and the other leaves' schematics;
       its one row is held at tt with a reason. The top's configuration runs osc on its extraction.
     - signoff/dcl_*.toml and signoff/declivity_top.toml in CI.
     - shown: every drawn cell passes DRC, LVS and extraction, and its row, in CI.
   * - R12
     - Circuit and logic faults that patch osc/*.spice are not seen by rows on extractions.
     - medium
     - The latch's fault is aimed at ramp_dip_schematic on osc_schematic; the layout's fault patches
       the layout script and is caught by LVS; the circuit fault that moves the model's slope
       (capacitor_leg_strip_to_vdd) patches dcl_core's schematic and layout script together, so LVS
       stays clean and the extracted freq_typ sees it (design note 14 for the bench's range).
     - [[fault]] entries in signoff/declivity.toml and signoff/dcl_core.toml (CI).
     - shown: all three caught in CI (LVS; ramp_dip_schematic 5.47 mV; freq_typ 2.062 MHz).
   * - S1
     - Acceptance gated by the ramp's level, with decisions only in cycles that began with an accepted
       edge: a rejected edge does nothing, so lock waits on the beat between sync and the ramp (55
       cycles at tt, 4 MHz; 243 to 372 cycles or no lock at all at the range's ends in the event
       model).
     - high
     - Any sync edge with clk high and armed set ends the ramp; four steps a decision until the first
       reversal, then one; an edge ignored in the dead time of a cycle that cmp_hi ended steps down
       (the loop would stall otherwise); a decision blocked at a rail breaks the lock count only when
       the next is blocked too (design note 17).
     - sync at every corner and both temperature ends (lock_cycles at most 64, CI, schematic);
       sync_range at 3.2 and 5.6 MHz (CI at tt; `make sync-corners`); the logic bench's lock cases at
       each corner's free-running parameters (CI).
     - shown: lock in 10 to 31 cycles (ff, -40 C) over every corner at 4 MHz, 14 and 10 at 3.2 and
       5.6 MHz at tt (schematic, this issue's whole run); logic bench: 10 to 20 cycles, failures 0.
   * - S2
     - The level guard scales with the code, so the minimum clk high time fails by construction at
       5.6 MHz; out of range, 10 MHz locked at ff, -40 C, and locked rose while the loop ran 2:1.
     - high
     - The armed timer: a fixed floor of 15 to 60 ns after clk rises, from a current into a MIM
       capacitor that clk low resets. min_high_ns at least 15 over the whole run; locked needs 8
       clean cycles and stays low at the code's rails; after a loss without lock the code returns
       to 32.
     - sync_abuse (held high, 1 MHz, 10 MHz, a 20 ns glitch, then idle; CI at tt, `make
       sync-corners`); the logic bench's abuse cases (CI).
     - shown: logic bench (model) at every corner's parameters; sync_abuse at tt, schematic: shortest
       clk high 92.1 ns, longest period 262 ns, no stuck clock, return to the reset code within 0.04%
       (this issue's whole run of declivity.toml).
   * - S3
     - In lock the near sample is marginal every other cycle; read at the clk fall that the same edge
       causes, an unresolved sample can split a binary counter's carry (32 to 63) and lose lock.
     - medium
     - The decision is captured on sync and applied at the next cycle's falling clk edge, a whole
       period later; the constraints (logic/dcl_sync.sdc) name the crossing.
     - the logic bench's case with cmp_near switching at the sync edge (CI); the flow's timing (CI).
     - shown in the logic bench (no code jump); the transistor-level flops' resolution is not run.
   * - S4
     - Without a reset the code register powers up anywhere, and no decision moves it with sync idle
       (code 95 gives 9.7 MHz at ff, -40 C; code 0 1.55 MHz at ss, 125 C).
     - medium
     - rst_n low while the supply rises; it clears the request and locked at once and loads code 32
       at the next falling clk edge; values above 95 decode as 95; every free-running bench starts
       with rst_n low.
     - the logic bench's reset test (unknown_after_reset, CI); startup's cases with rst_n released
       after the supply ramp (CI).
     - shown: logic bench (unknown_after_reset 0); startup at every corner, schematic, 0 stuck of 10
       cases, among them rst_n released 50 ns and 1 us after the supply ramp (this issue's whole run).
   * - S5
     - Off DAC units steered into vl would put 29.8 uA through R3, shorten R3 C_vl and raise the early
       slope error past the 5% row.
     - medium
     - Off units are steered to vss; the reset code's four units are the first release's leg, so R3
       carries the first release's current; the slope divider is 52 fF in series.
     - every first-release row on the new circuit at every corner (CI, schematic), ramp_slope among
       them; the dac bench.
     - shown: every first-release row met at every corner and both temperature ends on the
       schematic, ramp_slope at most 2.46% (ff, -40 C) (this issue's whole run of declivity.toml).
   * - S6
     - Supply ripple near the switching frequency spreads the period by several percent (a 100 mV
       step spreads six periods by 3.3% on the drawn macro at tt), against 0.04% static.
     - medium
     - The path is vdd into the mirror currents, through vthrd's coupling to the OTA's n-well and the
       string's instant response against the ramp's integration: vthrd bypassed (2 pF) and vh
       filtered (1.25 pF to vl), three attempts (design note 19).
     - ripple at every corner and both temperature ends (ripple_spread_pct at most 1, CI, schematic).
     - shown: at most 0.229% (ss_lowrc, -40 C) over every corner (schematic, this issue's whole run).
   * - D1
     - Datasheet and README: locked read as a settled swing; islope's limits given for the part.
     - medium
     - Stated: locked stays high through an in-range sync step; islope's rows hold without mismatch
       only.
     - none (documents)
     - open: both behaviours stand.
