* dcl_latch: reset-dominant RS latch, reset-switch driver and clock buffer of declivity-clock.
*
* Ports
*   vdd vss  supply (1.62 to 1.98 V)
*   s_n      from cmp_hi, full-swing CMOS, low = ramp has passed vh: start the reset (set the latch)
*   r_n      from cmp_lo, full-swing CMOS, low = ramp is below vlt: end the reset (reset the latch)
*   ramp     timing-capacitor node (drain of the reset switch)
*   vl       low reference (source of the reset switch)
*   clk      clock out = the switch gate inverted and buffered: low while the switch is on
*
* Function (Q = state, rb = not r_n)
*   q  = AOI21 = not( rb + qb*s_n )     the set gate, reset-dominant: rb alone pulls q low
*   qb = NAND2 = not( r_n * q )         the reset gate
*   s_n=0 r_n=1: q=1 (switch on, clk low)   r_n=0: q=0 whatever s_n (switch off, clk high)
*   s_n=1 r_n=1: hold                       s_n=0 r_n=0: q=0, qb=1 (reset wins)
* Why an AOI21 and not NAND(s_n_bar, r_n) feeding a NAND: the set edge (s_n falling) reaches q in one
* gate instead of three, and the reset term rb sits alone in the pull-down, so reset needs no help
* from qb. With q = qb both high or both low the AOI and the NAND differ in strength and load, so the
* pair resolves in one or two gate delays; with r_n low the state is forced (q = 0) at once.
*
* Paths (gate stages)
*   s_n fall -> q rise (AOI) -> g1 fall -> gsw rise: switch on                     3 stages
*   r_n fall -> rb rise -> q fall (AOI) -> g1 rise -> gsw fall: switch off         4 stages
*   gsw fall (switch off) -> c1 rise -> c2 fall -> clk rise                        +3 stages
*   gsw rise (switch on) -> c1 fall -> c2 rise -> clk fall                         +3 stages
*
* Input load: s_n = nfet 1 + pfet 2 (the load the comparators are sized for);
*             r_n = nfet 2 + pfet 4 (inverter to rb plus the NAND input).
* Junction areas: single finger as = ad = w*0.29, ps = pd = 2*(w+0.29); the switch uses shared
* diffusion for nf = 6 (drain: 3 inner strips, source: 2 outer + 2 inner strips).

.subckt dcl_latch vdd vss s_n r_n ramp vl clk

* --- r_n inverter: rb = not r_n. Drives only the AOI's reset pair (n 2 + p 4 = about 8 fF).
XMrp rb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ 2x nfet: equal edges with the weaker pfet
XMrn rb r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ rb rise starts the reset: 1 um drives 8 fF in ~40 ps

* --- AOI21 set gate: q = not( rb + qb*s_n ). Pull-up: rb pfet in series with (s_n || qb) pfets.
XMa1p na rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ series head of the set pull-up: 2x the s_n pfet so the s_n device sets the edge
XMa2p q s_n na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ set input: 2 um keeps the s_n load at the comparators' budget (n 1 + p 2)
XMa3p q qb na vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58        $ hold: keeps q high once qb has fallen
XMa1n q rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ reset wins: alone to vss, 2 um beats any set pull-up (4 pfet in series with 2)
XMa2n q qb nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ hold: keeps q low while qb is high (only a keeper, never the reset edge)
XMa3n nd s_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ set input: 1 um (the comparators' budget)

* --- NAND2 reset gate: qb = not( r_n * q ). q's nfet next to the output: q is the late input on set.
XMb1p qb r_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58    $ reset edge to clk: qb rise in one gate; 2 um for the clock buffer and AOI load
XMb2p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ hold: keeps qb high while q is low
XMb1n qb q nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ set: qb fall (then clk fall); stack of two 1 um = one 0.5 um
XMb2n nc r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ r_n nfet of the stack, on before q rises

* --- switch driver: q -> g1 -> gsw, taper about 3 per stage (6 fF -> 13 fF -> 40 fF switch gate)
XMd1p g1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ g1 rise = switch-off edge
XMd1n g1 q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ g1 fall = switch-on edge: a little stronger
XMd2pa gsw g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ switch on: 40 fF to 90% in ~0.1 ns at ss, 1.62 V, -40 C
XMd2pb gsw g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ second half: at L 0.15 two fingers would trap the shared drain between gate contacts
XMd2na gsw g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ switch off: gate below Vt in ~60 ps
XMd2nb gsw g1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ second half

* --- reset switch: ramp to vl. R_on 54 ohm at ss, 1.62 V, -40 C with its source at 0.45 V (vl + bounce):
*     R_on x 3.1 pF = 0.17 ns (limit 80 ohm / 0.25 ns). Off drain load on ramp ~18 fF (junction 11 + overlap 7).
XMsw ramp gsw vl vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 pd=31.74 as=5.8 ps=42.32 $ W from R_on <= 80 ohm with 1.5x margin; L minimum

* --- clock buffer: clk = not gsw, through three inverters from the switch gate itself, so that clk
*     rises only once the switch is off and its channel charge has gone into the ramp (about 7 mV):
*     the on-time then starts at the ramp's valley and the ramp rises monotonically from clk's rise.
*     (From qb, clk rose about 1 ns before the switch opened, and the ramp fell 9 mV after clk rose.)
*     The first inverter is skewed low (nfet 1, pfet 0.42): it flips only when gsw is below ~0.6 V,
*     where the switch (source at vl, 0.2 V) is off.
XMc1p c1 gsw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up: low threshold, small load on gsw
XMc1n c1 gsw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ strong pull-down: c1 falls as soon as gsw rises (clk falls early in the reset)
XMc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ middle stage: taper 3 towards the output stage
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58   $ middle stage
XMc3p clk c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58      $ clk rise into inv_2 + 20 fF + wire (~30 fF): ~0.15 ns 10-90% at ss
XMc3n clk c2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ clk fall: matched to the rise

.ends dcl_latch
