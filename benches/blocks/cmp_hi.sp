dcl_cmp_hi block bench: the ramp through vh as the oscillator makes it; delay, recovery, offset, current, headroom
* PARAMETERS
.param ramp0=0.5      $ ramp start, 0.45 V or more below vh at every corner
.param ideal_lo=0     $ 1: r_n from the ideal low comparator
.param tdlo=3n        $ delay of the ideal low comparator (cmp_lo's block budget)
.param tstop=700n     $ cycle 1 (220 ns at 2.3 mV/ns) + cycle 2 (340 ns at ss) + 40 ns
.csparam tstop={tstop}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* SUPPLIES, REFERENCE AND BIAS
* The comparator has its own supply Vsup, everything else is on Vaux.
Vsup  vdd  0 {vdd}
Vaux  vdda 0 {vdd}
Vref_src vref_src 0 0.6
Rref  vref_src vref 10k
Ibias vdda ibias 2u
Rbias ibias 0 10meg

* MACRO BLOCKS
Xbias  vdda 0 ibias nb pb            dcl_bias
Xota   vdda 0 vref rtop pb pg        dcl_ota
Xcore  vdda 0 pg rtop ramp vh vlt vl dcl_core
XDUT   vdd  0 ramp vh nb s_n         dcl_cmp_hi
Xlo    vdda 0 ramp vlt pb lo_out     dcl_cmp_lo
Xlatch vdda 0 s_n r_n ramp vl clk    dcl_latch
* cmp_lo's output to the latch, or to 5 fF alone with ideal_lo = 1
Clo_out lo_out 0 5f
Rlo_real lo_out r_n {1 + ideal_lo*1e12}

* TOP WIRE LOADS
Cw_ramp ramp 0 12f
Cw_vl   vl   0 10f
Cw_vh   vh   0 6f
Cw_vlt  vlt  0 6f
Cw_sn   s_n  0 5f
Cw_rn   r_n  0 5f
Cw_pg   pg   0 5f
Cw_rtop rtop 0 5f
Cw_nb   nb   0 8f
Cw_pb   pb   0 8f

* FIXTURE LOADS
Cramp ramp 0 50f
XMpwm 0 ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xclkload clk 0 0 vdda vdda clkb sky130_fd_sc_hd__inv_2
Cclk clk 0 20f

* IDEAL LOW COMPARATOR
* r_n high while ramp > vlt, both edges delayed by tdlo: an RC to half swing, then a sharp threshold.
* For the operating points it is connected with en = 0, so that r_n held low keeps the switch off.
Ven   en 0 1
Blo1  lo1 0 V = v(en) * {vdd} * 0.5 * (1 + tanh((v(ramp) - v(vlt)) / 1m))
Rlo   lo1 lo2 1k
Clo   lo2 0 {tdlo / (1k * ln(2))}
Blo3  lo3 0 V = {vdd} * 0.5 * (1 + tanh((v(lo2) - {vdd}/2) / 10m))
Rrn   lo3 r_n {1k + (1 - ideal_lo)*1e12}

* RAMP HOLDER
* from vl, as the capacitor leg returns its current into vl; open in the transient
Vhold hold vl dc 0.8
Rhold hold ramp 1e12

* ramp at ramp0, latch reset
.ic v(ramp)={ramp0} v(xlatch.q)=0

.control
set fails = 0
let vm = vhalf
set vm = "$&vm"
let vsn = vsupply

* TRANSIENT
* cycle 1 settles, cycle 2 is measured
let ts = tstop
set tend = "$&ts"
save v(ramp) v(vh) v(vl) v(vlt) v(s_n) v(r_n) v(xdut.y) v(xdut.x) v(xdut.tail) v(xlatch.gsw) i(vsup)
tran 10p $tend 0 100p
let tlast = time[length(time) - 1]
if tlast < 0.999*ts
  echo "ERROR: the transient stopped at $&tlast s"
  set fails = 1
end
let vd = v(ramp) - v(vh)
let tx1 = -1
let tx = -1
let tf = -1
let ty = -1
let tdrop = -1
let tr = -1
let tyr = -1
meas tran tx1 when vd=0 rise=1
meas tran tx when vd=0 rise=2
meas tran tf when v(s_n)=$vm fall=1 from=$&tx
meas tran ty when v(xdut.y)=$vm rise=1 from=$&tx
meas tran tdrop when vd=0 fall=1 from=$&tf
meas tran tr when v(s_n)=$vm rise=1 from=$&tdrop
meas tran tyr when v(xdut.y)=$vm fall=1 from=$&tdrop
if tx1 < 0 | tx < 0 | tf < 0 | ty < 0 | tdrop < 0 | tr < 0 | tyr < 0
  echo "ERROR: a crossing was not found (tx1 tx tf ty tdrop tr tyr)"
  set fails = 1
  let tx1 = 0
  let tx = 1n
  let tf = 2n
  let ty = 2n
  let tdrop = 3n
  let tr = 4n
  let tyr = 4n
end
let delay_ns = (tf - tx)*1e9
let delay_amp_ns = (ty - tx)*1e9
let recover_ns = (tr - tdrop)*1e9
let recover_amp_ns = (tyr - tdrop)*1e9
* slope before the crossing, overdrive at the set, peak
let ta = tx - 10n
let va = -1
meas tran va find v(ramp) at=$&ta
let vb = -1
meas tran vb find v(ramp) at=$&tx
let slope_mv_ns = (vb - va)*1000/10
let od = -1
meas tran od find vd at=$&tf
let overdrive_mv = od*1000
let tb = tr
let pk = -1
meas tran pk max vd from=$&tx to=$&tb
let peak_mv = pk*1000
* chatter: s_n steady between its edges and for 40 ns after the recovery, 0.3 ns left for each edge
let w1 = -1
meas tran w1 when v(s_n)=$vm rise=1 from=$&tx1
let ta = w1 + 0.3n
let tb = tf - 0.3n
let omin1 = -1
meas tran omin1 min v(s_n) from=$&ta to=$&tb
let ta = tf + 0.3n
let tb = tr - 0.3n
let omax2 = 10
meas tran omax2 max v(s_n) from=$&ta to=$&tb
let ta = tr + 0.3n
let tb = tr + 40n
if tb > tlast
  echo "ERROR: the transient ends less than 40 ns after the recovery"
  set fails = 1
  let tb = tlast
end
let omin3 = -1
meas tran omin3 min v(s_n) from=$&ta to=$&tb
if w1 < 0 | omin1 < 0.9*vsn | omax2 > 0.1*vsn | omin3 < 0.9*vsn
  echo "ERROR: s_n glitches (chatter) or misses its first recovery"
  set fails = 1
end
* supply current over one period, and quiescent well below vh
let iavg = 1
meas tran iavg avg i(vsup) from=$&tx1 to=$&tx
let ta = tx - 60n
let tb = tx - 40n
let iq = 1
meas tran iq avg i(vsup) from=$&ta to=$&tb
let idd_ua = -iavg*1e6
let idd_q_ua = -iq*1e6
let delay_budget_ns = 3
let recover_budget_ns = 8
let idd_budget_ua = 40
let delay_margin_ns = delay_budget_ns - delay_ns
let recover_margin_ns = recover_budget_ns - recover_ns
echo "delay_ns = $&delay_ns"
echo "delay_amp_ns = $&delay_amp_ns"
echo "delay_budget_ns = $&delay_budget_ns"
echo "delay_margin_ns = $&delay_margin_ns"
echo "recover_ns = $&recover_ns"
echo "recover_amp_ns = $&recover_amp_ns"
echo "recover_budget_ns = $&recover_budget_ns"
echo "recover_margin_ns = $&recover_margin_ns"
echo "slope_mv_ns = $&slope_mv_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "peak_mv = $&peak_mv"
echo "idd_ua = $&idd_ua"
echo "idd_q_ua = $&idd_q_ua"
echo "idd_budget_ua = $&idd_budget_ua"

* STATIC TRIP
* the ramp held from vl, r_n held low
alter ven dc = 0
alter rrn = 1k
alter rlo_real = 1e12
alter rhold = 10
op
let vh0 = v(vh) - v(vl)
let vh_v = v(vh)
let vl_v = v(vl)
let vlt_v = v(vlt)
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
echo "vlt_v = $&vlt_v"
* Bisection of .op on s_n: 16 halvings of 60 mV, ends checked first. A dc sweep of 600 points costs
* 25 s here, because every point needs gmin stepping.
let sa = vh0 - 0.03
let sb = vh0 + 0.03
set sa = "$&sa"
set sb = "$&sb"
alter vhold dc = $sa
op
let e = v(s_n)
set ea = "$&e"
alter vhold dc = $sb
op
let e = v(s_n)
set eb = "$&e"
if $ea < $vm | $eb > $vm
  echo "ERROR: the static trip is not inside vh +- 30 mV (s_n $ea V and $eb V at the ends)"
  set fails = 1
end
repeat 16
  let m = ($sa + $sb)/2
  set sm = "$&m"
  alter vhold dc = $sm
  op
  if v(s_n) > $vm
    set sa = "$sm"
  else
    set sb = "$sm"
  end
end
let vtrip = ($sa + $sb)/2

* HEADROOM AT THE TRIP
set vt = "$&vtrip"
alter vhold dc = $vt
op
let vos_mv = (v(ramp) - v(vh))*1000
echo "vos_mv = $&vos_mv"
let hr_tail_v = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hr_mn1_v = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let hr_mn2_v = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let hr_mp3_v = @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
let hr_mp4_v = @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat]
let hr_mn6_v = @m.xdut.xmn6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
let hr_mp5_v = @m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vdsat]
let hr_min_v = min(min(min(hr_tail_v, hr_mn1_v), min(hr_mn2_v, hr_mp3_v)), min(hr_mp4_v, hr_mn6_v))
let v_x_v = v(xdut.x)
let v_tail_v = v(xdut.tail)
let v_y_v = v(xdut.y)
echo "hr_tail_v = $&hr_tail_v"
echo "hr_mn1_v = $&hr_mn1_v"
echo "hr_mn2_v = $&hr_mn2_v"
echo "hr_mp3_v = $&hr_mp3_v"
echo "hr_mp4_v = $&hr_mp4_v"
echo "hr_mn6_v = $&hr_mn6_v"
echo "hr_mp5_v = $&hr_mp5_v"
echo "hr_min_v = $&hr_min_v"
echo "v_x_v = $&v_x_v"
echo "v_tail_v = $&v_tail_v"
echo "v_y_v = $&v_y_v"
let gsw = v(xlatch.gsw)
if gsw > 0.1
  echo "ERROR: the reset switch is not off at the held trip point"
  set fails = 1
end

if $fails = 1
  echo "ERROR: cmp_hi bench failed"
  quit 1
end
quit 0
.endc
.end
