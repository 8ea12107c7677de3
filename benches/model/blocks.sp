model_blocks: the macro's blocks with the set path opened, for the model's parameters
.include benches/fixture.spice

* BLOCKS
* The logic is left out: kit inverters hold the DAC at the reset code 32 and sreq low, as the logic
* does with sync idle after a reset.
Xbias  vdd 0 ibias nb pb              dcl_bias
Xota   vdd 0 vref rtop pb pg          dcl_ota
Xcore  vdd 0 pg rtop ramp vh vn vlt vl lo lo lo lo lo hi lo dcl_core
Xhi    vdd 0 ramp vh nb s_hi          dcl_cmp_hi
Xnear  vdd 0 ramp vn nb near_n        dcl_cmp_hi
Xlo    vdd 0 ramp vlt pb r_n          dcl_cmp_lo
Xlatch vdd 0 s_n lo r_n pb ramp vl clk armed dcl_latch
Xslope vdd 0 ramp clk pb islope       dcl_slope
Xtlo   vdd 0 0 vdd vdd lo             sky130_fd_sc_hd__inv_1
Xthi   0 0 0 vdd vdd hi               sky130_fd_sc_hd__inv_1
* the logic's locked output is left out: its load's input held low
Vlocked locked 0 dc 0
* cmp_hi's own load: a second latch input, its switch idle
Xhiload vdd 0 s_hi lo vaux pb 0 0 clk_idle armed_idle dcl_latch

* SET SOURCE
* Stands in for cmp_hi at the latch: pass 2 fires it when cmp_hi fired in pass 1, so the reset, cmp_lo
* and the next charge run as in the macro. A 3 ns pulse, 0.1 ns edges, 500 ohm like an inverter.
.param t_fire=1
Vset s_src 0 PWL(0 {vdd} {t_fire} {vdd} {t_fire+0.1n} 0 {t_fire+3n} 0 {t_fire+3.1n} {vdd})
Rset s_src s_n 500

.ic v(ramp)=0.2
.csparam vhalf={vdd/2}

.control
save v(ramp) v(vh) v(vlt) v(vl) v(s_hi) v(s_n) v(r_n) v(clk)
let vm = vhalf
set vm = "$&vm"

* PASS 1
tran 0.1n 800n
meas tran t_fire1 when v(s_hi)=$vm fall=1
let t_fire = t_fire1 - 0.05n
let t_stop = 2*t_fire1 + 100n
set t_fire = "$&t_fire"
set t_stop = "$&t_stop"
destroy all

* PASS 2
alterparam t_fire = $t_fire
reset
tran 0.1n $t_stop
* vc across C
let vc = v(ramp) - v(vl)
let dh = v(ramp) - v(vh)
let dl = v(ramp) - v(vlt)

* reset pulse
meas tran tf when v(s_n)=$vm fall=1
let tf2 = tf + 5n
meas tran vcpk max vc from=$&tf to=$&tf2
let vc50 = 0.5*vcpk
meas tran t50 when vc=$&vc50 fall=1 from=$&tf
meas tran tlt when dl=0 fall=1 from=$&tf
meas tran gap find v(vlt) at=$&tlt
meas tran vlx find v(vl) at=$&tlt
let gap = gap - vlx
let tau = (tlt - t50)/ln(vc50/gap)
let t_on = t50 - tau*ln(2)
meas tran trn when v(r_n)=$vm fall=1 from=$&tf

* switch off, extrapolated to vc = 0 from 15 and 30 mV
meas tran t15 when vc=0.015 rise=1 from=$&trn
meas tran t30 when vc=0.030 rise=1 from=$&trn
let t_off = t15 - (t30 - t15)
meas tran tclkf when v(clk)=$vm fall=1 from=$&tf
meas tran tclkr when v(clk)=$vm rise=1 from=$&trn

* recoveries
meas tran thd when dh=0 fall=1 from=$&tf
meas tran tshr when v(s_hi)=$vm rise=1 from=$&tf
meas tran tlu when dl=0 rise=1 from=$&trn
meas tran trnr when v(r_n)=$vm rise=1 from=$&trn

* next charge
meas tran tx when dh=0 rise=1 from=$&trn
meas tran vhx find v(vh) at=$&tx
meas tran vltx find v(vlt) at=$&tx
meas tran vlxx find v(vl) at=$&tx
let w = vhx - vlxx
let w10 = 0.1*w
let w90 = 0.9*w
meas tran t10 when vc=$&w10 rise=1 from=$&trn
meas tran t90 when vc=$&w90 rise=1 from=$&trn
meas tran tshf when v(s_hi)=$vm fall=1 from=$&tx

* PARAMETERS IN V AND NS
let slope = 1e-9*0.8*w/(t90 - t10)
let t_hi = 1e9*(tshf - tx)
let t_lo = 1e9*(trn - tlt)
let t_hi_rec = 1e9*(tshr - thd)
let t_lo_rec = 1e9*(trnr - tlu)
let tau_ns = 1e9*tau
let t_set = 1e9*(t_on - tf)
let t_rst = 1e9*(t_off - trn)
let t_clk_f = 1e9*(tclkf - tf)
let t_clk_r = 1e9*(tclkr - trn)
let charge_ns = 1e9*(tx - t_off)
echo "slope = $&slope"
echo "vh = $&vhx"
echo "vlt = $&vltx"
echo "vl = $&vlxx"
echo "t_hi = $&t_hi"
echo "t_lo = $&t_lo"
echo "t_hi_rec = $&t_hi_rec"
echo "t_lo_rec = $&t_lo_rec"
echo "tau = $&tau_ns"
echo "t_set = $&t_set"
echo "t_rst = $&t_rst"
echo "t_clk_f = $&t_clk_f"
echo "t_clk_r = $&t_clk_r"
echo "charge_ns = $&charge_ns"
.endc
.end
