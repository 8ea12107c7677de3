.subckt dcl_slope vdd vss ramp clk pb islope

* CLOCK PHASES
XMI1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ high during the reset
XMI1N clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMI2P clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ clk one gate late, for the dummy
XMI2N clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DIVIDER
* d copies the ramp above its valley, scaled by CS / (CS + CP + the gate of MP1) to 0 to 0.2 V.
* Its series capacitance (about 40 fF) loads the ramp and joins the reset's dump into vl.
* During the reset d is shorted to s, not to vss, so that the loop restarts balanced at the
* precharged current instead of first pulling the wrong way.
XCS ramp d sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1 $ 52 fF, top plate on the ramp
XCP d vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 162 fF
XMSD d clkb s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMSDD d clkd d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ half-size dummy, on after the switch is off, takes back its channel charge

* AMPLIFIER
* Current-mirror OTA: its output g swings from 0.23 V (the ramp's top at ss_lowrc, -40 C, 1.62 V) to
* 1.33 V (near zero current at ff, 125 C, 1.98 V), which a five-transistor OTA with a PMOS pair cannot
* reach. The mirrors are small so that their poles stay near 1 GHz: the loop crosses over at up to
* 240 MHz at the top of the ramp, where MM1's transconductance is highest. Their mismatch is the
* block's weak point (an input offset of about 18 mV sigma).
XMT1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 4 uA as two pb units
XMT2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP1 n1 d tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.8 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ own well on the tail; L 0.8 balances the tail at the top (ss, -40 C) against the pair at the valley (125 C)
XMP2 n2 s tail tail sky130_fd_pr__pfet_01v8 w=2.5 l=0.8 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ gate on s: kept small, it sets the pole at s
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN3 p3 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN4 g n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP4 g p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* VOLTAGE TO CURRENT
* MM1's drain sits on s and MM2's on the pin, both 0 to 0.2 V into the 10 kohm sense network, so the
* two copies see the same drain voltage and their ratio does not move along the ramp.
XMM1 s g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ small gate: the loop charges it fast near the valley
XR1 s r_1 vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ three string units: 10 kohm
XR2 r_1 r_2 vss sky130_fd_pr__res_high_po_1p41 l=13.25
XR3 r_2 vss vss sky130_fd_pr__res_high_po_1p41 l=13.25
XMM2 islope g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ output; VSD 0.62 V into 1.0 V at 1.62 V

* GATE PRECHARGE
* During the reset the amplifier would drive g to vdd, and the next ramp would start late while g slews
* back down. g is held instead at the gate voltage of a replica of MM1 at five times its width and
* 0.5 uA, where MM1 conducts a few tenths of a microampere. CR keeps r while g's charge is shared
* into it.
XMB1 nbl pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ quarter of a pb unit: 0.5 uA
XMB2 nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMB3 r nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR r r vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XCR r vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF: g's 30 fF moves r by about 25 mV
XMSGP g clk r vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ transmission gate: r is 0.5 to 1.3 V over the corners
XMSGN g clkb r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends dcl_slope
