* OPERATING POINT
* vref_in, ibias_in and ramp_load move only in the sensitivity sweep (make sensitivity)
.param vref_in=0.6 ibias_in=2u ramp_load=50f
* rst_n rises at t_rst, after the benches' first nanoseconds
.param t_rst=20n

* SUPPLY
* vsup feeds the macro alone through 1 ohm of supply network, so i(vsup) is the macro's current.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* REFERENCE
Vref_src vref_src 0 {vref_in}
Rref vref_src vref 10k

* BIAS
* vaux feeds what is not the macro: the bias generator, the loads and the logic inputs' drivers.
Vaux vaux 0 {vdd}
Ibias vaux ibias {ibias_in}
Rbias ibias 0 10meg

* RAMP LOAD
Cramp ramp 0 {ramp_load}
XMpwm 0 ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* CLK LOAD
Xclkload clk 0 0 vaux vaux clkb sky130_fd_sc_hd__inv_2
Cclk clk 0 20f

* SYNC
* Idle low. The sync benches give Vtrain a pulse train and turn Venable off, while the train is low,
* to hold sync low; edges are Vtrain's own.
Vtrain sync_train 0 pulse(0 0 0 2n 2n 1n 1)
Venable sync_enable 0 dc 1
Bsync sync_src 0 V = v(sync_train)*v(sync_enable)
Rsync sync_src sync 1k

* RESET
* low from the start, released with a 2 ns edge
Vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vdd})
Rrst rst_src rst_n 1k

* SLOPE OUTPUT LOAD
* the current-sense network, 10 kohm with 1 pF; i(vslope) is the current that the macro sources
Vslope islope islope_l dc 0
Rsense islope_l isense 10k
Vsense isense 0 dc 0
Csense islope_l 0 1p

* LOCKED LOAD
Xlockload locked 0 0 vaux vaux lockedb sky130_fd_sc_hd__inv_2
