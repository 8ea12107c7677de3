* dcl_core: the PMOS mirror bank, the threshold string and the timing capacitors.
* One reference current I_ref (drain rtop, set by the OTA through R1) is copied 1:1 into the timing
* capacitor (I_C, drain ramp) and into the string (I_S, drain vh). The string, from the top:
*   vh - R2 (22 units) - vlt - R4 (2 units) - vl - R3 (3 units) - vss
* and C returns to vl, so I_C flows on through R3:
*   VL = (I_S + I_C) R3,  VH - VL = I_S (R2 + R4),  vlt - VL = I_S R4
*   T  = C (VH - VL) / I_C + t_d = C (R2 + R4) (k_S / k_C) + t_d
* With R1 = 18 units in the OTA and rtop held at vref (fb, one third up R1, at vref / 3): I = I_ref =
* vref / R1 in each leg, so in units: VL = 2 I R3 = 0.2 V, VH - VL = 24 units x I = 0.8 V, vlt - VL = 2 units x I = 67 mV at
* vref = 0.6 V. Every resistor is the same unit, so the levels are resistor ratios.
*
* Ports: vdd vss pg (mirror gate, from the OTA) rtop (reference drain, to R1) ramp vh vlt vl
.subckt dcl_core vdd vss pg rtop ramp vh vlt vl

* --- Mirror bank: 12 units pfet W=5 L=4 (4 per leg) and 4 dummies in one common-centroid row of
* fingers D D A A B B C C C C B B A A D D (each pair shares its drain strip).
* W/L 5/4 at 2.5 uA per unit = 2 uA/sq: VSG 1.34 V at -40 C (pg 0.28 V above vss at 1.62 V, room for
* the OTA's NMOS sink) and 1.12 V at ff 125 C (pg 0.86 V at 1.98 V, low enough for the OTA's PMOS pair
* at 0.2 V to stay saturated). VSD - VDsat at the ramp's top (1.02 V) at 1.62 V, -40 C: about 0.35 V.
* L = 4 for output resistance: the capacitor leg sweeps 0.8 V of VSD each period (ramp linearity)
* and for matching (sigma of k_S/k_C).
* reference leg (drain rtop): units A1..A4
XMA1 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA2 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA3 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA4 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* capacitor leg (drain ramp): units B1..B4
XMB1 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB2 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB3 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB4 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* string leg (drain vh): units C1..C4
XMC1 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC2 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC3 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC4 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* dummies, two at each end of the row, off (gate at vdd)
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* --- String: res_high_po units w=1.41 l=13.25 (3.33 kohm at tt, 27 C). w = 1.41 um for end
* contacts that match (sigma of R2 + R4); one unit for every resistor of the macro (R1 too).
* R2: vh to vlt, 22 units
XR2_1  vh   r2_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_2  r2_1 r2_2  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_3  r2_2 r2_3  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_4  r2_3 r2_4  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_5  r2_4 r2_5  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_6  r2_5 r2_6  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_7  r2_6 r2_7  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_8  r2_7 r2_8  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_9  r2_8 r2_9  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_22 r2_21 vlt   vss sky130_fd_pr__res_high_po_1p41 l=13.25
* R4: vlt to vl, 2 units: vlt - vl = 67 mV, the window that cmp_lo's offset must stay inside
XR4_1  vlt  r4_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR4_2  r4_1 vl    vss sky130_fd_pr__res_high_po_1p41 l=13.25
* R3: vl to vss, 3 units: carries I_S + I_C = 20 uA, VL = 0.2 V
XR3_1  vl   r3_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR3_2  r3_1 r3_2  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR3_3  r3_2 vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25

* --- Timing capacitor C, ramp to vl: 4 MIM units of 17.58 x 17.58 um (0.63 pF each, 2.5 pF at 2.0 fF/um2).
* With the ramp node's own capacitance to vss (about 0.24 pF: drains, gates, wire, port load),
* T = C (R2 + R4) k_S / k_C + t_d. The side is set on the extracted macro, whose top-plate metal adds
* about 5% to C: osc at tt gave 3.941 MHz there (centre 3.92 to 3.96 MHz) and 4.062 MHz on the schematic.
* Top plate (c0) on ramp, bottom plate (metal3, the larger parasitic to substrate) on vl.
XC1 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
XC2 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
XC3 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
XC4 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
* --- Bypass C_vl, vl to vss: 6 units of 27.3 x 27.3 um, 9.1 pF. The reset dumps the ramp node's
* capacitance to ground (about 0.24 pF) and the switch's channel charge into vl, and the ramp rides on vl
* while vl recovers with R3 C_vl. The slope error early in the on-time goes as Cp T / (R3 C_vl^2) times
* exp(-t / R3 C_vl): 3 pF gave 18.5% at 5% of the period (tt), 6 pF 5.4%, 9 pF 2.0%, 12 pF 1.4% with more
* bow (design notes). R3 C_vl = 90 ns.
XCV1 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV2 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV3 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV4 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV5 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV6 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
.ends dcl_core
