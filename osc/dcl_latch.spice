.subckt dcl_latch vdd vss s_n sreq r_n pb ramp vl clk armed

* RESET INVERTER
XMrp rb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x the nfet for equal edges
XMrn rb r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ rb rise starts the reset: 8 fF in about 40 ps

* SYNC REQUEST INVERTER
XMsp sqn sreq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsn sqn sreq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sqn fall starts the set: 5 fF in about 60 ps at ss

* AOI31 SET GATE
* q = not (rb + qb s_n sqn): s_n low or sreq high sets, but only while r_n is high.
XMa1p na rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series head, 2x the input pfets so that the input sets the edge
XMa2p q s_n na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ s_n input: n 1 + p 2, the load the comparators are sized for
XMa3p q qb na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ hold: keeps q high once qb has fallen
XMa4p q sqn na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sync request input
XMa1n q rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reset wins: alone to vss, beats the set pull-up (4 in series with 2)
XMa2n q qb nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ hold keeper, never the reset edge
XMa3n nd s_n ne vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ s_n input
XMa4n ne sqn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sync request input

* NAND2 RESET GATE
* q's nfet sits next to the output, because q is the late input on set.
XMb1p qb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reset: qb rise in one gate
XMb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ hold: keeps qb high while q is low
XMb1n qb q nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ set: qb fall; stack of two 1 um
XMb2n nc r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ on before q rises

* SWITCH DRIVER
XMd1p g1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ g1 rise, the switch-off edge; taper about 3 a stage
XMd1n g1 q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ g1 fall, the switch-on edge: a little stronger
XMd2pa gsw g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ switch on: 40 fF to 90% in about 0.1 ns at ss, 1.62 V, -40 C
XMd2pb gsw g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ second half: two fingers at L 0.15 would trap the shared drain between gate contacts
XMd2na gsw g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ switch off: gate below Vt in about 60 ps
XMd2nb gsw g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ second half

* RESET SWITCH
XMsw ramp gsw vl vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 pd=31.74 as=5.8 ps=42.32 $ W for R_on <= 80 ohm with 1.5x margin: 54 ohm at ss, 1.62 V, -40 C, source at 0.45 V; L minimum

* CLOCK BUFFER
* clk is taken from the switch gate, not from the latch, so that it rises only once the switch is off
* and its channel charge is in the ramp. The first inverter is skewed to flip below about 0.6 V,
* where the switch (source at vl, 0.2 V) is off.
XMc1p c1 gsw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up: low threshold, small load on gsw
XMc1n c1 gsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ strong pull-down: c1 falls as soon as gsw rises (clk falls early in the reset)
XMc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ middle stage: taper 3 towards the output stage
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58   $ middle stage
XMc3p clk c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58      $ clk rise into inv_2, 20 fF, the logic's clk pins and wire (about 60 fF): 0.33 ns 10-90% at ss, -40 C
XMc3n clk c2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ clk fall: matched to the rise

* ARMED TIMER
* A bias-set current into a MIM capacitor that c2 (high while clk is low) holds at vss. armed rises
* when the capacitor reaches the first inverter's threshold, about 30 ns after clk rises.
XMtp ta pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA, half a pb unit
XCt ta vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, with about 6 fF of gates and junctions on ta: 30 ns at tt
XMtn ta c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset: empties ta in about 0.2 ns
XMt1p tb ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L 0.5 limits the crowbar current while ta rises slowly
XMt1n tb ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMt2p armed tb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the logic's input and 15 fF of wire
XMt2n armed tb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends dcl_latch
