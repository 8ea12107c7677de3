.subckt dcl_ota vdd vss vref rtop pb pg

* VREF DIVIDER
* Three legs of five l=40 pieces, folded in one row of 15 bars. Its 600 kohm loads the chip's
* 10 kohm reference by 1.6%, which moves VH and VL but not the period.
XRD1_1 vref   rd1_1 vss sky130_fd_pr__res_high_po_0p35 l=40 $ w 0.35 for about 200 kohm a leg
XRD1_2 rd1_1  rd1_2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD1_3 rd1_2  rd1_3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD1_4 rd1_3  rd1_4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD1_5 rd1_4  vd1   vss sky130_fd_pr__res_high_po_0p35 l=40
XRD2_1 vd1    rd2_1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD2_2 rd2_1  rd2_2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD2_3 rd2_2  rd2_3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD2_4 rd2_3  rd2_4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD2_5 rd2_4  vthrd vss sky130_fd_pr__res_high_po_0p35 l=40
XRD3_1 vthrd  rd3_1 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD3_2 rd3_1  rd3_2 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD3_3 rd3_2  rd3_3 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD3_4 rd3_3  rd3_4 vss sky130_fd_pr__res_high_po_0p35 l=40
XRD3_5 rd3_4  vss   vss sky130_fd_pr__res_high_po_0p35 l=40

* VTHRD BYPASS
* vthrd sits 133 kohm up the divider, and the output-side pair's gates couple vdd into it through
* their n-well: pg then tracked a supply ripple at 1 to 4 MHz only to 91% and the mirror currents
* moved 0.7% per 10 mV. Held here, pg tracks to 98%.
XCTH vthrd vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: 270 ns with the divider, under a ripple period of 1 MHz

* R1, FB ONE THIRD UP
* R1 is built of string units, so that VH and VL are resistor ratios over process and temperature.
XR1_1  rtop  r1_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ 12 units above fb
XR1_2  r1_1  r1_2  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_3  r1_2  r1_3  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_4  r1_3  r1_4  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_5  r1_4  r1_5  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_6  r1_5  r1_6  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_7  r1_6  r1_7  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_8  r1_7  r1_8  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_9  r1_8  r1_9  vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_10 r1_9  r1_10 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_12 r1_11 fb    vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_13 fb    r1_13 vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ 6 units below fb
XR1_14 r1_13 r1_14 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_15 r1_14 r1_15 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_16 r1_15 r1_16 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_17 r1_16 r1_17 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_18 r1_17 vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_D1 vss   vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ row end dummy
XR1_D2 vss   vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ row end dummy

* TAIL
XMT  tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ 5 uA, 2.5 bias units; four fingers of 5, sources on the outer and middle strips

* INPUT PAIR
XMP1A d1 fb tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ diode side; weak inversion, VSG 1.19 V at ss, -40 C
XMP1B d1 fb tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ diode side; two units a side for a common-centroid quad
XMP2A pg vthrd tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ output side
XMP2B pg vthrd tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ output side

* MIRROR LOAD
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=1.16 ad=2.32 ps=8.29 pd=16.58 $ VDsat under 0.1 V: pg may fall to 0.25 V at ss, -40 C, 1.62 V; L 4 for gain
XMN2 pg d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=1.16 ad=2.32 ps=8.29 pd=16.58 $ finger of one device with MN1, shared source strip

* COMPENSATION
* MCC returns to vdd so that pg follows the supply and the mirror's source-gate voltage stays put.
XMCC vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ about 4.5 pF at the kit's longest L; W 30 for 60 deg at ss, -40 C (W 20 gave 59.9)
.ends dcl_ota
