.subckt dcl_core vdd vss pg rtop ramp vh vn vlt vl code0 code1 code2 code3 code4 code5 code6

* MIRROR BANK
* Size the units at 2 uA per square to keep pg inside the OTA's output range: VSG is 1.34 V at
* -40 C (pg 0.28 V at 1.62 V) and 1.12 V at ff, 125 C (pg 0.86 V at 1.98 V).
* Every device of the bank but the split's top is this unit. Row, symmetric about its centre:
* D D F F F F F F F F E E A A B B C C G C C B B A A E E F F F F F F F F D D, with A the reference,
* B the first release's capacitor leg (two fixed, two on code5), C the string, E code6, G code4
* and F the split.
* reference leg
XMA1 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 2.5 uA a unit; L 4 for output resistance and matching
XMA2 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA3 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA4 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* string leg
XMC1 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC2 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC3 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC4 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* capacitor leg, fixed
XMB1 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ VSD - VDsat 0.35 V at the ramp's top, 1.62 V, -40 C
XMB2 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* code5, two units: on at the reset code, so B is the first release's leg
XMB3 d5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB4 d5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* code6, four units
XMB5 d6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB6 d6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB7 d6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB8 d6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* code4, one unit
XMB9 d4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* SPLIT
* code3 to code0 as 8, 4, 2 and 1 of 15 equal branches under one top device. The branches share
* source, gate and well and their drains are past pinch-off, so they split its current equally
* on any model. The stack gives T / (T + 15) units of a branch, T being the top's own
* strength in units.
XMF ts pg vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=4 as=1.508 ad=1.508 ps=10.98 pd=10.98 $ W 5.2, not 5: on the kit's models a unit top gives 1.4 to 3.7% less than 1/16 unit a branch
XMF3_1 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ code3
XMF3_2 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF3_3 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF3_4 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF3_5 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF3_6 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF3_7 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF3_8 d3 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF2_1 d2 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ code2
XMF2_2 d2 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF2_3 d2 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF2_4 d2 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF1_1 d1 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ code1
XMF1_2 d1 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMF0_1 d0 pg ts vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ code0
* row-end dummies
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ off
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* STEERING
* A pfet to the ramp and a pfet to vss for each bit, both with gates at 0 or vdd. An off unit goes
* to vss, never into vl, so R3 carries the first release's current at the reset code. At a low
* ramp the on pfet runs as a cascode, so a leg's drain sits near |Vtp| on either side and hardly
* moves when the code changes. Widths keep the drop at the ramp's top near 20 mV.
XMR6 ramp gr6 d6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA
XMV6 vss gv6 d6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR5 ramp gr5 d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV5 vss gv5 d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMR4 ramp gr4 d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMV4 vss gv4 d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR3 ramp gr3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ branches: 1.25 uA at most
XMV3 vss gv3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMR2 ramp gr2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMV2 vss gv2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMR1 ramp gr1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMV1 vss gv1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMR0 ramp gr0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMV0 vss gv0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* CODE INVERTERS
* gr follows the code inverted and gv follows gr, so the two gates of a pair move one gate delay
* apart in opposite directions and their kicks on the leg's drain cancel.
XMI0p gr0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ the logic's _1 output sees one small gate
XMI0n gr0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ0p gv0 gr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ0n gv0 gr0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI1p gr1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMI1n gr1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ1p gv1 gr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ1n gv1 gr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI2p gr2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMI2n gr2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ2p gv2 gr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ2n gv2 gr2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI3p gr3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMI3n gr3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ3p gv3 gr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ3n gv3 gr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI4p gr4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMI4n gr4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ4p gv4 gr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ4n gv4 gr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI5p gr5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMI5n gr5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ5p gv5 gr5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ5n gv5 gr5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI6p gr6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMI6n gr6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMJ6p gv6 gr6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMJ6n gv6 gr6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* STRING
* Every resistor of the macro is this unit, R1 included, so VH, vlt and VL are resistor ratios.
* R2, vh to vlt; vn two units below vh, 91.7% of the swing above vl: at three units the lock sat at
* 85% of the free-running swing, on the lock-amplitude row's lower limit (design note 21)
XR2_1  vh   r2_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ 3.33 kohm at tt; w 1.41 for matched end contacts
XR2_2  r2_1 vn    vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR2_3  vn   r2_3  vss sky130_fd_pr__res_high_po_1p41 l=13.25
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
* R4, vlt to vl
XR4_1  vlt  r4_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ 2 units: vlt - vl = 67 mV, cmp_lo's window
XR4_2  r4_1 vl    vss sky130_fd_pr__res_high_po_1p41 l=13.25
* R3, vl to vss
XR3_1  vl   r3_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ I_S + I_C through 3 units: VL = 0.2 V
XR3_2  r3_1 r3_2  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR3_3  r3_2 vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25

* TIMING CAPACITOR
* Size C on the extracted macro, whose top-plate metal adds about 5%: osc at tt gave 3.941 MHz
* there and 4.062 MHz on the schematic. cmp_near's gate and the DAC's switches then took the
* schematic to 3.953 MHz, and the units went from 17.58 to 17.3 um square. The bottom plate, with
* the larger parasitic to the substrate, goes on vl to keep that parasitic off the ramp.
XC1 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22 $ 4 x 0.61 pF
XC2 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XC3 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XC4 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22

* THRESHOLD FILTER
* vh - vl follows the string current at once, while the ramp integrates the capacitor current over
* the period, so a supply ripple that moves both currents moved the period: 0.65% spread over ten
* periods at 16 MHz, 20 mV. Across R2 + R4 (80 kohm) this gives vh a 100 ns time constant; it sits
* from vh to vl, so vh still rides on vl when the reset or the code moves it.
XCVH vh vl sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF

* VL BYPASS
* The reset dumps the ramp node's parasitic capacitance and the switch's channel charge into vl, and
* the ramp rides on vl while it recovers with R3 C_vl. The early slope error falls as 1 / C_vl^2:
* 3 pF gave 18.5% at 5% of the period, 9 pF 2.0%, and 12 pF 1.4% with more bow. The DAC's switches,
* cmp_near's gate and the slope divider raised the dump, and 9.1 pF left 4.3% at ff, -40 C.
XCV1 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 8 x 1.5 pF
XCV2 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV3 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV4 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV5 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV6 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV7 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV8 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
.ends dcl_core
