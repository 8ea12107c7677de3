.subckt dcl_cmp_lo vdd vss inp inn pb out

* TAIL
XMT1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 uA as four pb units, each matched to the bias diode
XMT2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ tail unit
XMT3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ tail unit
XMT4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ tail unit

* INPUT PAIR
* The bulk is tied to the tail in a well of its own, so the body effect does not raise |Vt| at the
* 0.2 V input.
XMP1 d1 inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 40/0.25, weak inversion: tail 0.13 V over VDsat at ss, 1.62 V, -40 C, vl 0.15 V high (W 20: 0.097 V)
XMP2 o1 inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ W*L 10 um2 for an offset sigma of a few mV

* FIRST-STAGE LOADS
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ W/L 3/1 at 4 uA: W 2 left the pair 0.097 V over VDsat at ff, 125 C
XMN2 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ o1; W 4 cost 1.1 ns of delay

* SECOND STAGE
XMS1 o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 uA source as four pb units
XMS2 o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ source unit
XMS3 o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ source unit
XMS4 o2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ source unit
XMN5 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 2:1 copy of MN2 with MN6: 8 uA at balance, no systematic offset
XMN6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ copy of MN2

* OUTPUT INVERTERS
XI1N o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv1 skewed, strong pull-down: trips early on the slow rise of o2
XI1P o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ inv1 skewed, weak pull-up
XI2N o4 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ inv2
XI2P o4 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv2
XI3N out o4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv3: pulls r_n low, the timed edge that ends the reset
XI3P out o4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ inv3: r_n high ends the reset hold
.ends dcl_cmp_lo
