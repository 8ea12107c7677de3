slope block: supply current of dcl_slope on its own supply, a second instance on the running macro's ramp, clk and pb
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
.csparam vhalf={vdd/2}

* BLOCK UNDER TEST
* A copy of the macro's own dcl_slope, fed from Vblk alone, so i(vblk) is the block's current with its
* output current. Its divider adds a second 40 fF to the ramp, so the macro runs about 1.3% slow here.
Vblk vblk 0 {vdd}
Xblk vblk 0 ramp clk xdut.pb blk_out dcl_slope

* BLOCK'S LOAD
* the sense network, as in the fixture
Vblk_out blk_out blk_l dc 0
Rblk_sense blk_l 0 10k
Cblk_sense blk_l 0 1p

.control
* Gear integration: the trapezoidal rule rings on the current into the 1 pF load.
option method=gear
save v(clk) i(vblk) i(vblk_out)
tran 0.1n 1.8u
let vm = vhalf
set vm = "$&vm"

* THREE WHOLE PERIODS AFTER THE FIRST
let tr2 = -1
let tr5 = -1
meas tran tr2 when v(clk)=$vm rise=2
meas tran tr5 when v(clk)=$vm rise=5
if tr5 <= tr2
  echo "ERROR: fewer than five rising clk edges"
  quit 1
end
let iblk = 1
let ipk = -1
meas tran iblk avg i(vblk) from=$&tr2 to=$&tr5
meas tran ipk max i(vblk_out) from=$&tr2 to=$&tr5
if iblk > 0
  echo "ERROR: no current drawn from Vblk"
  quit 1
end
let slope_idd_ua = -1e6*iblk
let slope_copy_peak_ua = 1e6*ipk

* FIGURES
echo "slope_idd_ua = $&slope_idd_ua"
echo "slope_copy_peak_ua = $&slope_copy_peak_ua"
quit 0
.endc
.end
