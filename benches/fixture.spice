* OPERATING POINT
* vref_in, ibias_in and ramp_load move only in the sensitivity sweep (make sensitivity)
.param vref_in=0.6 ibias_in=2u ramp_load=50f

* SUPPLY
* vsup feeds the macro alone through 1 ohm of supply network, so i(vsup) is the macro's current.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* REFERENCE
Vref_src vref_src 0 {vref_in}
Rref vref_src vref 10k

* BIAS
* vaux feeds what is not the macro: the bias generator and the clk load.
Vaux vaux 0 {vdd}
Ibias vaux ibias {ibias_in}
Rbias ibias 0 10meg

* RAMP LOAD
Cramp ramp 0 {ramp_load}
XMpwm 0 ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CLK LOAD
Xclkload clk 0 0 vaux vaux clkb sky130_fd_sc_hd__inv_2
Cclk clk 0 20f
