* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* REFERENCE
Vref_src vref_src 0 0.6
Rref vref_src vref 10k

* BIAS
Vaux vaux 0 {vdd}
Ibias vaux ibias 2u
Rbias ibias 0 10meg

* LOADS WITHOUT KIT DEVICES
Cramp ramp 0 50f
Cclk clk 0 20f
