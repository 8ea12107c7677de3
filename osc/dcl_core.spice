.subckt dcl_core vdd vss pg rtop ramp vh vlt vl

* MIRROR BANK
* Size the units at 2 uA per square to keep pg inside the OTA's output range: VSG is 1.34 V at
* -40 C (pg 0.28 V at 1.62 V) and 1.12 V at ff, 125 C (pg 0.86 V at 1.98 V).
* reference leg
XMA1 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 2.5 uA a unit; L 4 for output resistance and matching
XMA2 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA3 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMA4 rtop pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* capacitor leg
XMB1 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ VSD - VDsat 0.35 V at the ramp's top, 1.62 V, -40 C
XMB2 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB3 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB4 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* string leg
XMC1 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC2 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC3 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMC4 vh pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* row-end dummies
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ off
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMD4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* STRING
* Every resistor of the macro is this unit, R1 included, so VH, vlt and VL are resistor ratios.
* R2, vh to vlt
XR2_1  vh   r2_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ 3.33 kohm at tt; w 1.41 for matched end contacts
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
* R4, vlt to vl
XR4_1  vlt  r4_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ 2 units: vlt - vl = 67 mV, cmp_lo's window
XR4_2  r4_1 vl    vss sky130_fd_pr__res_high_po_1p41 l=13.25
* R3, vl to vss
XR3_1  vl   r3_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ I_S + I_C through 3 units: VL = 0.2 V
XR3_2  r3_1 r3_2  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR3_3  r3_2 vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25

* TIMING CAPACITOR
* Size C on the extracted macro, whose top-plate metal adds about 5%: osc at tt gave 3.941 MHz
* there and 4.062 MHz on the schematic. The bottom plate, with the larger parasitic to the
* substrate, goes on vl to keep that parasitic off the ramp.
XC1 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58 $ 4 x 0.63 pF
XC2 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
XC3 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58
XC4 ramp vl sky130_fd_pr__cap_mim_m3_1 w=17.58 l=17.58

* VL BYPASS
* The reset dumps the ramp node's 0.24 pF and the switch's channel charge into vl, and the ramp
* rides on vl while it recovers with R3 C_vl (90 ns). The early slope error falls as 1 / C_vl^2:
* 3 pF gave 18.5% at 5% of the period, 9 pF 2.0%, and 12 pF 1.4% with more bow.
XCV1 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 6 x 1.5 pF
XCV2 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV3 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV4 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV5 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCV6 vl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
.ends dcl_core
