.subckt dcl_cmp_hi vdd vss inp inn nb out

* TAIL
XMT  tail nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ 12 uA, six nb units as 6 fingers of 4; 0.19 V over VDsat at ss, 1.62 V, -40 C

* INPUT PAIR
XMN1 x  inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ weak inversion at 6 uA, so VGS stays low and the tail saturated; L 1 for gain
XMN2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ W*L 20 um2: sigma(dVt) about 0.8 mV

* FIRST-STAGE LOADS
* The loads have L 0.15 because a long-L diode needs about 1.25 V source-gate at ss, -40 C and pushes
* the pair into triode at 1.62 V. The 15 kohm degeneration (gm R about 3) cuts their mismatch at the
* input about 4x.
XMP3 d2 d2 s3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ diode load; VSG about 0.93 V at ss, -40 C
XMP4 x  d2 s4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ mirror load
XR3  vdd s3 vss sky130_fd_pr__res_high_po_0p35 l=14 $ 15 kohm: 46 squares of 325 ohm with heads
XR4  vdd s4 vss sky130_fd_pr__res_high_po_0p35 l=14 $ matched to R3

* SECOND STAGE
XMP5 y  x  s5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ copy of the MP4 cell: the 6 uA of MN6 at balance, no systematic offset
XR5  vdd s5 vss sky130_fd_pr__res_high_po_0p35 l=14 $ copy of R4
XMN6 y  nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 as=2.32 ad=2.32 ps=17.16 pd=17.16 $ 6 uA, three nb units: sets the recovery slew of y

* OUTPUT INVERTERS
XMN7 yb y  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ inv1, minimum: light load on y
XMP7 yb y  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ inv1
XMN8 y2 yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ inv2
XMP8 y2 yb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv2: its rise drives the timed fall of out
XMN9 out y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv3: pulls s_n low, the timed edge
XMP9 out y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ inv3
.ends dcl_cmp_hi
