# declivity-clock: blocks

The macro is six blocks, each a hand-written SPICE subcircuit in osc/, wired together by the top cell
`declivity`. One reference current, set by vref across R1, is mirrored into the timing capacitor and
into the resistor string, and every other current in the macro is a multiple of the 2 uA that enters
the ibias pin. The supplies are vdd and vss (1.62 to 1.98 V) in every block.

Every MOS carries its junction areas. A single finger has as = ad = 0.29 w and ps = pd = 2 (w + 0.29).
Multi-finger devices count their shared strips.

## dcl_bias

The 2 uA from the chip's bias generator runs through RIN into the NMOS diode MN0, which gives nb. MN1
copies it 1:1 into the PMOS diode MP0, which gives pb. Both diodes are the unit devices that the other
blocks mirror:

- a sink of k x 2 uA is an nfet of W = 4k, L = 2 on nb,
- a source of k x 2 uA is a pfet of W = 8k, L = 2 on pb.

RIN is one string unit (3.3 kohm, 7 mV at 2 uA). It keeps the pin's routing off nb, and with the gate
capacitance of the copies it filters noise on nb. The block draws 2 uA of its own, in the copied leg.
The pin current is the chip's.

| port | dir | function |
|---|---|---|
| ibias | in | 2 uA into the pin |
| nb | out | NMOS bias gate, to cmp_hi's tail and second-stage sink |
| pb | out | PMOS bias gate, to the OTA's tail and cmp_lo's tail and second-stage source |

## dcl_ota

A five-transistor OTA with a PMOS input pair and an NMOS mirror load servoes fb, a tap one third up
R1, to vref/3 from an on-chip divider. The top of R1 (rtop) then sits at vref, and I_ref = vref/R1. R1
is 18 string units, 60 kohm at tt, which gives 10 uA. The output drives the mirror gate pg directly.

The pair compares at vref/3 = 0.2 V because pfet_01v8 needs about 1.19 V of source-gate voltage at
-40 C even in weak inversion. At vref/2 (0.3 V) the tail kept only 0.135 V against a VDsat of 0.097 V
at ss, 1.62 V, -40 C (schematic, design note 1). At 0.2 V it keeps 0.215 V, 0.110 V over VDsat, and
at the other end, ff, 125 C and 1.98 V, the output-side pair still keeps about 0.3 V over VDsat with pg at
0.84 V (headroom bench, schematic, CI run of 5f6e1a1: 0.29 V).

- The feedback is negative. A rise of fb lowers the diode-side current, so the sink on pg falls, pg
  rises and I_ref falls.
- The loop starts itself. With no current fb is at 0 and pulls pg low, so current flows once pb is up.
- The divider is three legs of about 200 kohm in res_high_po_0p35. Its 600 kohm loads the chip's
  10 kohm reference by 1.6%, and vref cancels in the period, setting only VH and VL.
- R1 is built of the string's unit, so that VH and VL are resistor ratios over process and
  temperature.
- MCC, a pfet gate of W = 30, L = 20 (about 4.5 pF in inversion) from pg to vdd, sets the dominant
  pole. It gives 64.5 degrees of phase margin or more at every corner and both temperature ends
  (ota_loop, leaves extracted, CI run of 5f6e1a1), where W = 20 gave 59.9 degrees at ss, -40 C
  (schematic, design note 2). It returns to vdd, so that pg follows the supply and the
  mirror's source-gate voltage stays put.

| port | dir | function |
|---|---|---|
| vref | in | 0.6 V reference |
| rtop | in | drain of the mirror's reference leg, the top of R1 |
| pb | in | tail bias from dcl_bias (5 uA) |
| pg | out | gate of the PMOS mirror bank in dcl_core |

vthrd, the divider's tap at vref / 3 on the output-side gates, carries 2 pF to vss (270 ns with the
divider): without it the pair's n-well coupled vdd into vthrd and pg tracked a supply ripple at 1 to 4
MHz only to 91% (design note 19).

## dcl_core

dcl_core holds the mirror bank, the threshold string and the timing capacitors. The OTA sets
I_ref = vref / R1 in the reference leg (drain rtop), and the bank copies it 1:1 into the timing
capacitor (I_C, drain ramp) and into the string (I_S, drain vh). Each leg is four units of W = 5, L = 4
at 2.5 uA, with two dummies at each end of the row. The string runs from vh through R2 (22 units) to
vlt, through R4 (2 units) to vl and through R3 (3 units) to vss. C (four MIM units, ramp to vl) returns
to vl, so I_C also flows through R3:

    VL = (I_S + I_C) R3,   VH - VL = I_S (R2 + R4),   vlt - VL = I_S R4
    T  = C (VH - VL) / I_C + t_d = C (R2 + R4) (k_S / k_C) + t_d

I_C R3 drops out of the period. R1 is 18 of the same res_high_po_1p41 units, so at vref = 0.6 V we
get VL = 0.2 V, VH - VL = 0.8 V and vlt - VL = 67 mV, and every level is a resistor ratio. C_vl (six
MIM units, vl to vss) holds vl while the reset dumps the ramp node's own capacitance into it.

| port | dir | function |
|---|---|---|
| pg | in | mirror gate from dcl_ota |
| rtop | out | reference leg drain, the top of R1 |
| ramp | out | the timing capacitor's top plate |
| vh | out | upper threshold, about 1.0 V |
| vlt | out | end-of-reset threshold, vl + 67 mV |
| vl | out | lower threshold and the capacitor's return, about 0.2 V |
| vn | out | near threshold for cmp_near, two string units below vh |
| code0 to code6 | in | the capacitor DAC's code from dcl_sync |

### Capacitor DAC (second release)

The capacitor leg is a current DAC, I_C = (2 + code/16) mirror units for code 0 to 95 (0.5x to 1.95x
of the first release's I_C0). Two units are fixed; code4, code5 and code6 switch one, two and four
whole units; code0 to code3 take 1, 2, 4 and 8 of 15 equal branches under one top device (W 5.2, so
that a branch gives 1/16 of a unit on the kit's models, design note 15). An off unit is steered to
vss, not to vl, so R3 carries only the string and the capacitor leg (review S5). At the reset code 32
only code5 is on and the leg is the first release's four units: nothing of the free-running circuit
moves. vh carries 1.25 pF to vl, which filters the string's response to a supply ripple (design note
19).

## dcl_cmp_hi

cmp_hi sets the latch when the ramp passes vh. Its output is low while inp (ramp) is above inn (vh)
and high otherwise. It is a two-stage amplifier with an NMOS pair at a 1.0 V common mode, followed by
three inverters to full CMOS swing. Both stages take their currents from nb (tail 12 uA, second stage
6 uA), so the delay follows the bias current and not the supply.

- The first stage is the pair MN1 and MN2, with the diode load MP3 on the inn side and the mirror load
  MP4 on the inp side. Node x falls when inp rises above inn.
- The loads are short (L = 0.15). A long-L diode would need about 1.25 V of source-gate voltage at ss,
  -40 C and push the pair into triode at 1.62 V. Their mismatch is large, so both are degenerated by
  15 kohm (R3, R4). The mismatch is then read through Gm = 1/(R + 1/gm), about 4x smaller at the
  input.
- In the second stage MP5 is a copy of the MP4 cell (R5 a copy of R4), so at balance it carries
  exactly the 6 uA that MN6 sinks and adds no systematic offset. Node y idles low. Once x falls MP5
  pulls y up with far more than 6 uA, so the active edge does not wait for the bias current.
- Three minimum inverters (yb, y2, out) leave the swing of y unloaded. The last one drives the latch's
  set input, about 5 fF.

| port | dir | function |
|---|---|---|
| inp | in | ramp |
| inn | in | vh |
| nb | in | bias gate from dcl_bias |
| out | out | s_n, the latch's active-low set: low while ramp > vh |

## dcl_cmp_lo

cmp_lo ends the reset when the dumped ramp falls below vlt. Its output is low while inp (ramp) is
below inn (vlt) and high otherwise. It is a two-stage amplifier with a PMOS pair at a common mode of
0.2 to 0.4 V (vl plus the reset's bounce), followed by three inverters. Its currents come from pb
(tail 8 uA, second stage 8 uA).

- The first stage is the pair MP1 and MP2 with the NMOS diode loads MN1 (inp side) and MN2 (inn side,
  node o1). o1 falls when inp falls below inn.
- The pair's bulk is tied to its tail in a well of its own, so the body effect does not raise |Vt| at
  the 0.2 V input. W/L = 40/0.25 runs it in weak inversion, which keeps the source-gate voltage low.
- The loads are W/L = 3/1. W = 2 was faster (a falling delay of 4.5 ns against 5.5 ns at tt), but its
  higher VGS left the pair only 0.097 V over VDsat at ff, 125 C. W = 4 cost another 1.1 ns (cmp_lo
  block bench and headroom bench, schematic, design note 6).
- In the second stage MN5 and MN6 copy o1's diode 2:1 against the 8 uA source MS1 to MS4, so both
  carry 8 uA at balance and the stage adds no systematic offset. Node o2 rises when inp falls below
  inn.
- Of the three inverters (o3, o4, out) the first is skewed (nfet 1, pfet 0.42) to trip early on the
  rise of o2, which the 8 uA source slews. That edge ends the reset.

Its systematic offset, six sigma of mismatch and the switch's I_C R_on must together stay below vlt -
vl, or the reset hangs.

| port | dir | function |
|---|---|---|
| inp | in | ramp |
| inn | in | vlt |
| pb | in | bias gate from dcl_bias |
| out | out | r_n, the latch's active-low reset: low while ramp < vlt |

## dcl_latch

The latch holds the reset state, drives the NMOS switch that shorts C (ramp to vl), and gives clk. It
is reset-dominant, so a set passes only while r_n is high.

| port | dir | function |
|---|---|---|
| s_n | in | from cmp_hi, low when the ramp has passed vh: start the reset |
| r_n | in | from cmp_lo, low when the ramp is below vlt: end the reset |
| ramp | inout | drain of the reset switch |
| vl | in | source of the reset switch |
| clk | out | the switch gate inverted and buffered, low while the switch is on |

The state q is an AOI21 and qb a NAND2, with rb = not r_n:

| gate | function |
|---|---|
| q | not (rb + qb s_n) |
| qb | not (r_n q) |

| s_n | r_n | q | switch | clk |
|---|---|---|---|---|
| 0 | 1 | 1 | on | low |
| 1 | 1 | hold | hold | hold |
| x | 0 | 0 | off | high |

We use an AOI21 rather than a NAND of s_n's inverse with r_n feeding a NAND. The set edge then reaches
q in one gate instead of three, and the reset term rb sits alone in the pull-down, so the reset needs
no help from qb. When both inputs are low (just after the switch fires) the reset wins and q = 0. With
q and qb both high or both low at power-up, the two gates differ in strength and load, so the pair
resolves in one or two gate delays.

| path | stages |
|---|---|
| s_n falls, q rises, g1 falls, gsw rises: switch on | 3 |
| r_n falls, rb rises, q falls, g1 rises, gsw falls: switch off | 4 |
| gsw falls (switch off), c1 rises, c2 falls, clk rises | 3 more |
| gsw rises (switch on), c1 falls, c2 rises, clk falls | 3 more |

- s_n sees a load of nfet 1 + pfet 2, which the comparators are sized for. r_n sees nfet 2 + pfet 4,
  the inverter to rb and the NAND input.
- The driver from q through g1 to gsw tapers about 3 a stage (6 fF, 13 fF, then the 40 fF switch
  gate).
- The switch is W = 30, L = 0.15 in six fingers. R_on is 54 ohm at ss, 1.62 V, -40 C with its source
  at 0.45 V (vl plus bounce), so R_on C is 0.17 ns against a limit of 80 ohm and 0.25 ns (an .op of
  the switch alone on the schematic when it was sized; the model bench reads R_on C as 0.09 to 0.12 ns
  extracted, CI run of 5f6e1a1). Off, it loads the ramp with about 18 fF (11 fF of junction, 7 fF of
  overlap), estimated from its junction areas and the kit's overlap capacitance.
- clk is taken from the switch gate through three inverters, so that it rises only once the switch is
  off and its channel charge (about 7 mV) is in the ramp. The on-time then starts at the ramp's
  valley. Taken from qb, clk rose about 1 ns before the switch opened, and the ramp fell 9 mV after
  clk rose (osc at tt, schematic, design note 3). The first inverter is skewed low (nfet 1, pfet 0.42) and flips only when gsw is below
  about 0.6 V, where the switch (source at vl, 0.2 V) is off.

## cmp_near

A second instance of dcl_cmp_hi on vn (two string units below vh): near_n is low while the ramp is
above vn. dcl_sync samples it at each sync edge to decide the code's step.

## dcl_latch: sync request and armed timer (second release)

| port | dir | function |
|---|---|---|
| sreq | in | from dcl_sync, high: start the reset, beside s_n (the AOI's fourth input) |
| pb | in | bias for the armed timer |
| armed | out | high from 15 to 60 ns after clk rises until clk falls |

The armed timer is half a pb unit (1 uA) into a 40 fF MIM capacitor with about 6 fF of gates and
junctions, which the clock buffer's middle stage c2 (high while clk is low) holds at vss; an inverter
of L 0.5 then a buffer give armed. It rises about 30 ns after clk at tt. In the accurate sync run at
tt, -40 C, armed falls 0.6 ns after clk falls, which is what keeps dcl_sync's accept flop from being
cleared before the clk fall reads it.

## dcl_slope

islope = I_pk (ramp - valley) / (peak - valley), sourced, I_pk about 20 uA. A capacitive divider
(52 fF over 162 fF) copies the ramp above its valley, scaled to 0 to 0.2 V, on d. A current-mirror
OTA with a pfet pair at 0 to 0.2 V forces d onto s, across 10 kohm of string units, through MM1; MM2,
a copy of MM1, sources islope. During the reset (clk low) d is shorted to s, and the OTA's output g
is held at a replica's gate voltage, so the next ramp starts balanced (design note 20).

| port | dir | function |
|---|---|---|
| ramp | in | the timing node (through the divider's 52 fF) |
| clk | in | the reset phase |
| pb | in | bias: tail 4 uA, precharge 0.5 uA |
| islope | out | the slope current, 0 to 1.0 V |

## dcl_sync

Synthesised SystemVerilog (logic/dcl_sync.sv) on sky130_fd_sc_hd through the stock OpenROAD flow
(logic/flow.tcl); osc/dcl_sync.spice is the synthesised netlist typed into a subcircuit of kit cells
by logic/spice_netlist.tcl. Its five rules: a sync edge with clk high and armed high is accepted and
ends the ramp through sreq; a decision only in a cycle that began with an accepted edge (or, stepping
down, in one that cmp_hi ended after an edge ignored in the dead time); the decision is captured on
sync and applied at the next clk fall, four steps until the first reversal, then one, saturating at 0
and 95 (above 95 decodes as 95); locked after 8 clean cycles, low at the rails; holdover after a lock,
the reset code 32 after a loss without one, and rst_n. 89 cells after synthesis (budget 80).

## declivity and declivity_schematic

`declivity` wires the blocks (six in the first release; cmp_near, dcl_slope and dcl_sync in the second) and is the reference for the layout's LVS, so it holds no ideal
element. `declivity_schematic` is the same wiring under a second name, with estimated wire loads as
plain capacitors on the nets between blocks. Its instance names are the top's, so that a bench probes
the same inner nets (such as xdut.xlatch.q) in both.

Each wire load is the extracted wiring capacitance of its net in the drawn macro (signoff's extraction
of declivity at tt, C only, rounded), the leaves' wiring on that net included. Loads to vdd are lumped
to vss, except on pg, whose load to vdd is part of the reference loop. Wiring inside a leaf that never
reaches the top (the comparators' inner nodes) is not included, so the schematic runs about 3% faster
than the extraction (4.062 against 3.941 MHz at tt, CI run of 5f6e1a1).

| port | dir | level |
|---|---|---|
| vref | in | 0.6 V from the chip's reference divider |
| ibias | in | 2 uA into the pin |
| ramp | out | about 0.2 to 1.0 V, the timing node itself |
| clk | out | CMOS, high while the ramp charges, low during the reset |
| sync | in | the chip's switching clock, idle low |
| rst_n | in | reset, low while the supply rises |
| islope | out | slope-compensation current, sourced |
| locked | out | CMOS, high while sync is locked |
