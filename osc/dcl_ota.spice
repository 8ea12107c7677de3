* dcl_ota: the reference loop's error amplifier and R1.
* A five-transistor OTA (PMOS input pair, NMOS mirror load) servoes a tap fb of R1, one third up,
* to vref/3, so rtop sits at vref and I_ref = vref / R1 (R1 = 18 string units, 60 kohm at tt:
* 10 uA). The pair compares at vref/3 = 0.2 V because pfet_01v8 needs 1.19 V source-gate at
* -40 C even in weak inversion: at vref/2 (0.3 V) the tail kept only 0.135 V (VDsat 0.097 V) at
* ss, 1.62 V, -40 C; at 0.2 V it keeps 0.215 V (0.110 V over VDsat), and at ff, 125 C, 1.98 V
* the output-side pair still keeps 0.30 V over VDsat with pg at 0.84 V (headroom bench at ff,
* 125 C, 1.98 V, schematic). Its output drives the PMOS mirror gate pg directly.
* Loop sign: fb up -> diode-side current down -> sink on pg down -> pg up -> I_ref down.
* Zero-current state: fb = 0 pulls pg low, so the loop starts itself once pb is up.
.subckt dcl_ota vdd vss vref rtop pb pg
* --- vref / 3: three equal high-value res_high_po units (w 0.35, 200 kohm each). 600 kohm loads
* the chip's 10 kohm reference by 1.6%; vref cancels in the period, it only sets VH and VL.
* Each is five series pieces of l=40, folded in one row of 15 bars.
XRD1_1 vref   rd1_1 vss sky130_fd_pr__res_high_po_0p35 l=40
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
* --- R1: 12 string units above the tap fb and 6 below (same unit as the string: VH and VL
* are then resistor ratios, steady over process and temperature).
XR1_1  rtop  r1_1  vss sky130_fd_pr__res_high_po_1p41 l=13.25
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
XR1_13 fb    r1_13 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_14 r1_13 r1_14 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_15 r1_14 r1_15 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_16 r1_15 r1_16 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_17 r1_16 r1_17 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_18 r1_17 vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25
* end dummies of the row
XR1_D1 vss   vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR1_D2 vss   vss   vss sky130_fd_pr__res_high_po_1p41 l=13.25
* --- Tail: 5 uA from pb (pfet W = 8 x 2.5 = 20, L = 2, the bias unit's density).
* Each W=20 PMOS here is four fingers of 5, the source on the outer and middle strips.
XMT  tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
* --- Input pair, 2.5 uA a side in 2 x W=20 L=2 (0.0625 uA/sq, weak inversion, VSG 1.19 V at
* ss -40 C); two units a side for a common-centroid quad.
* diode side: gate fb
XMP1A d1 fb tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
XMP1B d1 fb tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
* output side: gate vthrd (vref/3), drain pg
XMP2A pg vthrd tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
XMP2B pg vthrd tail vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
* --- NMOS mirror load, W/L 8/4 at 2.5 uA (0.6 uA/sq): VDsat under 0.1 V, so pg may fall to
* 0.25 V (ss, -40 C, 1.62 V) with the sink still saturated; L = 4 for gain.
* the two are the fingers of one device and share its source strip
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=1.16 ad=2.32 ps=8.29 pd=16.58
XMN2 pg d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=1.16 ad=2.32 ps=8.29 pd=16.58
* --- Compensation: PMOS gate capacitor from pg to vdd (W=30 L=20, the kit's longest L; ~4.5 pF
* in inversion), the dominant pole: phase margin 60 deg or more at every corner and both
* temperature ends (W=20 gave 59.9 deg at ss, -40 C). Returned to vdd so that pg follows the
* supply and the mirror's VSG stays put.
XMCC vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 as=8.7 ad=8.7 ps=60.58 pd=60.58
.ends dcl_ota
