# declivity-clock datasheet

declivity-clock is a 4 MHz ratiometric RC sawtooth oscillator, a hard macro on SKY130 for the PWM
controller of a buck converter. It gives the PWM comparator a ramp from about 0.2 V to 1.0 V and the PWM
logic a maximum-duty clock, high while the ramp charges and low during its short reset. One reference
current, set by holding vref across R1, is mirrored into the timing capacitor and into a resistor string
whose taps are the thresholds. The period is C times a string resistance times a mirror ratio, so the
supply, vref and R1 cancel:

    T = C (VH - VL) / I_C + t_d = C (R2 + R4) (k_S / k_C) + t_d

t_d is cmp_hi's delay plus the reset pulse, about 23 ns or 9% of T at tt
(the model bench's delays, extracted blocks, CI run of 5f6e1a1).

```
            vref 0.6 V   ibias 2 uA
                |            |
                |       +----v-----+ nb --> cmp_hi
                |       | dcl_bias | pb --> OTA, cmp_lo
                |       +----------+
          +-----v----------+  pg   +-----------------------------+
          | dcl_ota        |------>| dcl_core                    | vh  +------------+ s_n +------------+
          | 5T OTA, R1     | rtop  | PMOS mirror: ref, C, string |---->| dcl_cmp_hi |---->| dcl_latch  |
          | tap at 1/3     |<------| string vh-R2-vlt-R4-vl-R3   |ramp +------------+     | RS latch,  |--> clk
          +----------------+       | C: ramp to vl; C_vl to vss  |--+->+------------+ r_n | reset sw., |
                                   |                             |--+->| dcl_cmp_lo |---->| clk buffer |
                                   +--------------+--------------+ vlt +------------+     +-----+------+
                                                  | vl                                          |
                                                  +------- reset switch shorts C (ramp to vl) -+
                                               ramp -------------------------------------------------> ramp
```

The ramp charges from vl at I_C / C. When it passes vh, cmp_hi sets the latch, the NMOS switch shorts C
and clk falls. When the ramp falls below vlt (vl + 66 mV), cmp_lo resets the latch, the switch opens and
clk rises. The latch is reset-dominant, and clk is taken from the switch gate, so the on-time begins
only once the switch is off.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | one supply for the whole macro |
| vss | ground | 0 V | |
| vref | input | 0.6 V | from the chip's reference divider; the OTA's divider (600 kohm) and a gate |
| ibias | input | 2 uA into the pin | into a diode-connected NMOS |
| ramp | output | 0.19 to 1.03 V | the timing node itself: load it with a gate and wiring only (characterised with 50 fF plus an nfet W/L 2/0.5) |
| clk | output | CMOS, vss to vdd | high while the ramp charges; characterised into sky130_fd_sc_hd__inv_2 plus 20 fF |
| sync | input | CMOS, vss to vdd | the chip's switching clock, 3.2 to 5.6 MHz; a rising edge with clk high and armed set ends the ramp; idle low; characterised through 1 kohm with 2 ns edges |
| rst_n | input | CMOS, vss to vdd | low while the supply rises; low clears the sync request and locked at once and loads code 32 at the next clk fall |
| islope | output | 0 to 1.0 V | slope-compensation current, sourced: I_pk (ramp - valley) / (peak - valley), I_pk 15 to 25 uA without mismatch; characterised into 10 kohm with 1 pF and into 1.0 V |
| locked | output | CMOS, vss to vdd | high after 8 clean cycles of sync; low at the code's rails; stays high through a step of the sync frequency within its range, while the code moves to its new value one step a cycle; characterised into sky130_fd_sc_hd__inv_2 |

The macro is 280 x 156 um (0.044 mm2). Pins sit on the cell's edges: vref and the supplies on the left
and bottom, ibias and ramp on the top, clk on the right. The top routes on metal2 to metal4.

![layout](layout.png)

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply vdd | 1.62 V | 1.8 V | 1.98 V |
| junction temperature | -40 C | 27 C | 125 C |
| vref | | 0.6 V | |
| ibias | | 2 uA | |
| ramp load | | 50 fF + gate | |
| clk load | | inv_2 + 20 fF | |

## Electrical characteristics

The table below is the first release's, on its extracted layout. The second release changed dcl_core,
dcl_latch and dcl_ota and added blocks that are not drawn yet, so its figures are on the schematic:
in this issue's whole run of signoff/declivity.toml every row below is met at every corner (the
README's results table: 3.072 to 5.420 MHz, supply change at most 0.332%, nonlinearity at most
0.487%, duty at least 96.47%, supply current 123.2 uA at tt with the logic, ramp slope at most 2.46%).

Figures from one run, `.ci/run` in a fresh clone of commit 5f6e1a1, 2026-12-25 (`signoff run signoff/declivity.toml`): the
extracted macro (every block and the top's wiring, capacitance only) at the corners tt (1.8 V, 27 C),
ss (1.62 V, R and C high), ff (1.98 V, R and C low) and ss_lowrc (1.62 V, ss transistors, R and C low),
each at -40 and 125 C where the row asks, with the fixture of the Pins table. Min and max are over
those runs, typ is tt at 27 C. Extracted unless the view says otherwise.

| parameter | min | typ | max | limit | notes |
|---|---|---|---|---|---|
| frequency at tt, 1.8 V, 27 C | | 3.941 MHz | | 3.8 to 4.2 MHz | schematic: 4.062 MHz |
| frequency over corners and temperature | 2.990 MHz (ss, 125 C) | | 5.234 MHz (ff, -40 C) | 2.8 to 5.6 MHz | |
| frequency change, 1.62 V to 1.98 V | 0.022% | | 0.495% (ss_lowrc, -40 C) | at most 1.5% | at each corner's process and temperature |
| frequency drift, -40 to 125 C, tt | | 8.84% | | at most 10% (stretch) | 4.067, 3.941, 3.719 MHz |
| maximum duty cycle | 94.03% (ss_lowrc, 125 C) | 95.74% | 96.44% | at least 92% | |
| clk low time (reset pulse) | 9.07 ns | 10.81 ns | 12.88 ns | | design budget 8 ns, missed (design note 10) |
| ramp valley | 0.185 V | 0.188 V | 0.190 V | 0.15 to 0.25 V (project) | |
| ramp peak | 1.010 V | 1.017 V | 1.027 V | 0.9 to 1.1 V (project) | |
| ramp nonlinearity, 10% to 90% of swing | 0.183% | 0.236% | 0.285% (ss, -40 C) | at most 2% of amplitude | |
| ramp slope at 4-6% of T against 40-60% | 1.00% | 1.33% | 1.84% (ss_lowrc, -40 C) | at most 5% (project) | |
| ramp dip after clk rises | | 0 mV | 0 mV | at most 2 mV (project) | schematic: 0 mV |
| vl bounce during the reset | 20.2 mV | 23.3 mV | 27.2 mV | | design budget 150 mV |
| supply current | 57.2 uA | 62.6 uA | 74.7 uA | at most 250 uA at tt | averaged over whole periods |

The plots below are from `make plots` (extracted), run on 2026-12-25 on the same circuit and layout as
the CI run; their tt point, 3.941 MHz, is the CI's.

![ramp and clk at tt](plot_wave.png)

![frequency against temperature](plot_freq_temp.png)

![frequency against supply](plot_freq_supply.png)

## Sync and the slope output (second release)

Figures from this issue's whole run of `signoff run signoff/declivity.toml` (the working tree of
commit bfdfa87 before the headroom deck's code-32 hold, 2026-12-25), on the schematic
(declivity_schematic, with dcl_sync as the kit's standard cells at transistor level), at tt, ss, ff
and ss_lowrc, each at -40 and 125 C; sync at 4 MHz through 1 kohm with 2 ns edges.

| parameter | min | max | limit | notes |
|---|---|---|---|---|
| cycles to lock, 4 MHz | 10 | 31 (ff, -40 C) | at most 64 | |
| sync edge to clk fall | 0.63 ns | 1.75 ns (ss_lowrc, -40 C) | at most 5 ns | |
| ramp swing in lock, of the free-running swing | 87.8% (ss_lowrc, -40 C) | 95.8% | 85 to 100% | the steady lock at a fixed sync frequency; after a step of the sync frequency the swing fails this row, with locked high, until the code has reached its new value |
| slipped cycles in lock | 0 | 0 | 0 | |
| shortest clk high, whole run | 32.4 ns (ff, -40 C) | | at least 15 ns | |
| holdover period over the sync period | 1.041 | 1.108 | 1.0 to 1.2 | |
| maximum duty in lock | 96.7% | 97.8% | at least 92% | |
| cycles to lock, 3.2 / 5.6 MHz, tt | 14 / 10 | | at most 64 | swing 88.7 to 95.1% |
| islope peak | 16.9 uA (ss, 125 C) | 23.1 uA (ss_lowrc, -40 C) | 15 to 25 uA | into 10 kohm with 1 pF; without mismatch |
| islope nonlinearity, 10% to 90% of the ramp | 0.13% | 0.83% | at most 2% of the peak | without mismatch |
| islope 15 ns after clk falls | 0.61 uA | 0.93 uA (ff, -40 C) | at most 1 uA | the ideal line gives about 0.86 uA there at tt, -40 C, as the next ramp has begun; without mismatch. With mismatch the slope amplifier's offset makes each of these three islope rows fail its limit |
| frequency shift, 10 kohm against 1.0 V | 0% | 0.0052% | at most 0.2% | |

In lock the sync edge ends each ramp near vn (two string units below vh); the code moves one step of
1/16 unit a decision, so the ramp's swing dithers by a few percent from cycle to cycle. Out of range
(sync held high, 1 MHz, 10 MHz, a glitch), the macro keeps clk high at least 15 ns and no period over
1 us, and returns to the reset code after an unlocked loss (sync_abuse at tt, CI). The chip keeps sync
in its range and reads locked; locked does not show that the swing has settled after a change of the
sync frequency.

## Mismatch

With fixed-seed mismatch of every device at tt, on the schematic (declivity_schematic: the transistor
netlists with the wire loads taken from the extraction):

- CI run above, 30 samples: sigma/mean of the frequency 0.0072, against at most 0.015.
- `make mc300` (doc/sweeps.md), 300 samples at tt and 300 at ss (1.62 V, -40 C): sigma/mean 0.0077
  and 0.0090, and every sample ran whole periods, so no sample's reset hung on cmp_lo's offset.

## Start-up

The oscillator starts from any ramp voltage and latch state. The startup bench (CI run above,
extracted) starts the macro with the ramp at 0, 0.6 V, 1.2 V (above vh) and vdd, each with the latch
reset and set, and from a 2 us supply ramp; a start counts after two full cycles with periods inside
2.8 to 5.6 MHz, within 3 us. No case stuck at any corner; the slowest start took 1307 ns (supply
ramp, ss). `make startup-mc` (doc/sweeps.md, schematic, before the layout) found none stuck in 180
cases on 20 mismatch samples at ss.

## OTA loop

The OTA's reference loop (OTA, mirror reference leg, R1), broken at one node with its real loads (CI run
above, leaves extracted), at every corner and both temperature ends: phase margin 64.5 degrees (ss,
-40 C) to 78.2 degrees, unity-gain frequency 1.16 to 2.15 MHz, loop gain 45.8 to 51.4 dB. The limit
is 45 degrees.

## Jitter

Period jitter, an estimate: 95 ps rms at tt (CI run above, leaves extracted), against a stretch
limit of 250 ps. ngspice has no periodic noise analysis and its devices are silent in transient, so
the bench combines .noise runs at the ramp, the threshold nodes and cmp_hi's input with the ramp's
slope at the crossing; doc/benches.md gives the method and what it leaves out. The same bench on the
schematic gave 183 ps (`signoff sim signoff/declivity.toml jitter --schematic` at tt, on the circuit
of commit 89b34a4, the same as this one). The two differ mostly in the noise bandwidth that the bench
finds for cmp_hi (2.1 MHz extracted, 23.6 MHz on the schematic), which has not been looked into.

## Sensitivity

From `make sensitivity` (doc/sensitivity.md), run on 2026-12-25 on the same circuit and layout as the
CI run: the osc bench on the extracted macro at tt, 1.8 V, 27 C, one fixture parameter moved at a time.

| input | change | frequency | ramp peak, valley |
|---|---|---|---|
| vref | 0.54 V / 0.66 V (-10% / +10%) | -0.82% / +0.64% | scale with vref (0.918 / 1.117 V peak) |
| ibias | 1.6 uA / 2.4 uA (-20% / +20%) | -1.22% / +0.76% | within 8 mV |
| ramp load | 0 / 150 / 300 fF (nominal 50 fF) | +1.56% / -3.01% / -7.03% | within 17 mV |

vref and ibias move the frequency only through the delays: vref scales VH - VL and the slope together,
and ibias sets the comparators' currents. A ramp load adds to C directly (about 1.5% for each 50 fF), so
the PWM comparator's input and its wiring belong in the chip's budget for the ramp node.

## Real-number model

model/declivity.sv is a timed real-number SystemVerilog model of the ramp and clk for the chip's
simulations. It computes each threshold crossing from the slope (no fixed time step), resolves an
unknown latch state as the reset-dominant latch does, and scales every level and the slope with vref.
The ramp output is refreshed every STEP ns for waveforms only. vdd only powers the model: its period
does not follow the supply, which moves the macro's by at most 0.5% over 1.62 to 1.98 V, and
temperature and process enter only through the parameters of the corner.

| port | type | |
|---|---|---|
| vdd | input real | below VDD_MIN (1.5 V) the macro is off: ramp 0, clk low, latch unknown |
| vref | input real | levels and slope scale with vref / VREF_NOM |
| ramp | output real | V |
| clk | output logic | low while the latch is set |

| parameter | meaning | tt, extracted blocks |
|---|---|---|
| SLOPE | ramp slope at vref = 0.6 V (V/ns) | 3.442e-3 |
| VH, VLT, VL | cmp_hi and cmp_lo thresholds, reset level (V) | 0.981, 0.255, 0.189 |
| T_HI, T_HI_REC | cmp_hi delay and recovery (ns) | 10.23, 5.21 |
| T_LO, T_LO_REC | cmp_lo delay and recovery (ns) | 9.90, 19.22 |
| TAU | reset switch R_on x C (ns) | 0.093 |
| T_SET, T_RST | latch and driver to switch on and off (ns) | 0.39, 2.70 |
| T_CLK_F, T_CLK_R | s_n low to clk low, r_n low to clk high (ns) | 0.46, 0.63 |
| RAMP_INIT, Q_INIT | start state (V; latch 1, 0 or x) | 0, x |
| JITTER_PS, SEED | rms random period error (an estimate) and its seed | 0, 1 |

In a chip's testbench the model takes the place of the macro, with the parameters of the corner
being simulated (those of tt below; each corner's come from the model bench):

```systemverilog
declivity #(
    .SLOPE(3.442e-3), .VH(0.981), .VLT(0.255), .VL(0.189),
    .T_HI(10.23), .T_HI_REC(5.21), .T_LO(9.90), .T_LO_REC(19.22),
    .TAU(0.093), .T_SET(0.39), .T_RST(2.70), .T_CLK_F(0.46), .T_CLK_R(0.63)
) u_ramp_osc (
    .vdd(vdd_v), .vref(vref_v), .ramp(ramp_v), .clk(clk_max_duty)
);
```

The model's period is

    T = (VH - VL) / SLOPE + T_HI + T_SET + TAU ln((V_peak - VL) / (VLT - VL)) + T_LO + T_RST

with V_peak = VH + SLOPE (T_HI + T_SET). The parameters of each corner come from the model bench
(`signoff sim signoff/declivity.toml model --corner C`), which runs the extracted blocks with the set
path opened (benches/model/blocks.sp), then the model in Icarus and the extracted macro in ngspice.

The model against the extracted macro (`.ci/run` in a fresh clone of commit 5f6e1a1, 2026-12-25; row model_agreement, at most 2%):

| corner | model period | transistors' period | error | model duty | transistors' duty |
|---|---|---|---|---|---|
| tt | 253.53 ns | 253.78 ns | 0.095% | 95.79% | 95.71% |
| ss | 306.79 ns | 307.09 ns | 0.098% | 96.50% | 96.44% |
| ff | 208.81 ns | 208.86 ns | 0.025% | 94.50% | 94.42% |
| ss_lowrc | 193.15 ns | 193.41 ns | 0.136% | 94.47% | 94.38% |

With the capacitor-leg fault planted (one drain strip of the capacitor leg on vdd), the same bench at
tt gave slope 1.724e-3 V/ns and a model frequency of 2.065 MHz against 3.944 MHz, and the model still
agreed with the faulty macro within 0.156% (run on a patched copy of the tree, 2026-12-25).

tests/model_tb.sv checks the model in Icarus (`make model-test`, in CI): it starts from five ramp
classes (below vl, in the reset window, mid ramp, above vh, at vdd) with the latch reset, set and
unknown, fails on any x or z on clk after the first reset, and holds every period and clk high time to
the closed form within 2 ps. It also checks that the period does not move with vref and that the model
restarts after a supply dip.

`make record` runs the model for 10,000 periods at the tt parameters, with the jitter bench's estimate
as a seeded random period error (doc/model_record.md, doc/plot_period_hist.png). Its run of 2026-12-25
on commit b01bf58 gave a mean period of 253.53 ns, periods from 253.19 to 253.87 ns with the 95 ps rms
error put in, and a duty of 95.78 to 95.79%: model figures, whose spread is the estimate's by
construction.

## Changes from the published form

The circuit follows the charge-and-dump oscillator of "Analysis and Design of a CMOS Sawtooth
Oscillator" (section 1, "Design of the sawtooth oscillator", and section 2, "Design of the sawtooth
oscillator circuit"). It was moved to a 1.8 V process and 4 MHz, with these
changes:

| published form | here | reason |
|---|---|---|
| 4 V supply, 0.5 um process | 1.62 to 1.98 V, SKY130 1.8 V devices | the chip's core supply |
| 1.25 V reference, NMOS follower sets the current | vref 0.6 V, a 5T OTA drives the PMOS mirror gate | neither 1.25 V nor a follower's VGS fits under 1.62 V |
| 50 pF, 262 kHz | 2.5 pF MIM timing capacitor (four 0.63 pF units, kit model at tt), 4 MHz | the converter's switching frequency |
| a current sink discharges C to ground, so the valley depends on loop delay times slope | an NMOS switch shorts C to vl, and cmp_lo's threshold vlt sits 65 mV above vl | at 4 MHz the loop delay times the slope is tens of mV and moves with the supply; shorting C makes the valley vl itself, keeping the 0.2 V floor that the PWM needs for 0% duty |
| thresholds from one divider | one string with taps vh, vlt and vl | vlt ends the reset pulse |
| the error amplifier compares at Vref | the OTA compares at vref / 3 (on-chip divider, tap one third up R1) | a PMOS pair at 0.6 V leaves its tail no headroom at 1.62 V and -40 C |
| two-NAND RS latch, clock from the latch | reset-dominant latch (AOI21 and NAND2), clock from the switch gate | both inputs can be low just after the switch fires; clk must rise only once the switch is off |

## Unmet and pending

signoff/pending lists what is open. In short:

- The second release's layouts: dcl_core, dcl_latch and dcl_ota changed on their schematics, dcl_slope
  is not drawn, dcl_sync's flow GDS is not yet a block of the top, and the top is not redrawn. Their
  first-release layouts fail LVS against the new schematics, so every row runs on the schematic until
  the next issue.
- Period jitter (a stretch row that does not gate) has no figure on the second release's circuit: the
  bench's trip-point search does not find the comparators' trip points (design note 23).
- The planted fault latch_clk_from_qb is no longer seen by ramp_dip_schematic on the new latch.
- islope under mismatch fails its peak, nonlinearity and 15 ns limits, because of the slope
  amplifier's offset. The slope bench runs without mismatch, so signoff/pending has no row for it.
- dcl_sync takes 89 cells after synthesis against its budget of 80 (design note 17).
- The first release's design budgets missed with no limit at stake: clk low time, 9.1 to 12.9 ns
  extracted against 8 ns (design note 10; 4.7 to 7.2 ns on the schematic now, to be seen again on the
  redrawn macro), and the comparators' delays against their 3 ns budgets (design note 5).
- CI takes longer than its 30-minute budget with dcl_sync at transistor level in every run (design
  note 22; the closing note of this issue gives the CI run's wall time).
