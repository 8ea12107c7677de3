dcl_cmp_lo block bench: the reset's dump and the ramp's rise through vlt as the oscillator makes them; delays, offset, current, headroom
* PARAMETERS
.param ramp0=0.5      $ ramp start, 0.45 V or more below vh at every corner
.param ideal_hi=0     $ 1: s_n from the ideal high comparator
.param tdhi=3n        $ delay of the ideal high comparator (cmp_hi's block budget)
.param tstop=700n     $ crossing 1 (220 ns at 2.3 mV/ns) + one period (345 ns at ss) + 100 ns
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
Xhi    vdda 0 ramp vh nb hi_out      dcl_cmp_hi
XDUT   vdd  0 ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdda 0 s_n r_n ramp vl clk    dcl_latch
* cmp_hi's output to the latch, or to 5 fF alone with ideal_hi = 1
Chi_out hi_out 0 5f
Rhi_real hi_out s_n {1 + ideal_hi*1e12}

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

* IDEAL HIGH COMPARATOR
* s_n low while ramp > vh, both edges delayed by tdhi: an RC to half swing, then a sharp threshold.
* For the operating points it is connected with en = 0, so that s_n held high makes no set.
Ven   en 0 1
Bhi1  hi1 0 V = {vdd} * (1 - v(en) * 0.5 * (1 + tanh((v(ramp) - v(vh)) / 1m)))
Rhi   hi1 hi2 1k
Chi   hi2 0 {tdhi / (1k * ln(2))}
Bhi3  hi3 0 V = {vdd} * 0.5 * (1 + tanh((v(hi2) - {vdd}/2) / 10m))
Rsn   hi3 s_n {1k + (1 - ideal_hi)*1e12}

* RAMP HOLDER
* from vl, as the capacitor leg returns its current into vl; open in the transient
Vhold hold vl dc 0.07
Rhold hold ramp 1e12
* lifts vl by the measured bounce for the last operating point
Ilift 0 vl dc 0

* ramp at ramp0, latch reset
.ic v(ramp)={ramp0} v(xlatch.q)=0
* held operating points start the latch from reset
.nodeset v(xlatch.q)=0

.control
set fails = 0
let vm = vhalf
set vm = "$&vm"
let vsn = vsupply

* TRANSIENT
* crossing 1, the dump, the reset's end, the rise through vlt, crossing 2
let ts = tstop
set tend = "$&ts"
save v(ramp) v(vh) v(vl) v(vlt) v(s_n) v(r_n) v(xdut.o2) v(xdut.o1) v(xdut.tail) v(xlatch.gsw) i(vsup)
tran 10p $tend 0 100p
let tlast = time[length(time) - 1]
if tlast < 0.999*ts
  echo "ERROR: the transient stopped at $&tlast s"
  set fails = 1
end
let vdh = v(ramp) - v(vh)
let vdl = v(ramp) - v(vlt)
let tx1 = -1
let tx2 = -1
let tdh = -1
let tdl = -1
let tf = -1
let to2 = -1
let tul = -1
let tr = -1
meas tran tx1 when vdh=0 rise=1
meas tran tx2 when vdh=0 rise=2
meas tran tdh when vdh=0 fall=1 from=$&tx2
meas tran tdl when vdl=0 fall=1 from=$&tdh
meas tran tf when v(r_n)=$vm fall=1 from=$&tdl
meas tran to2 when v(xdut.o2)=$vm rise=1 from=$&tdl
meas tran tul when vdl=0 rise=1 from=$&tf
meas tran tr when v(r_n)=$vm rise=1 from=$&tul
if tx1 < 0 | tx2 < 0 | tdh < 0 | tdl < 0 | tf < 0 | to2 < 0 | tul < 0 | tr < 0
  echo "ERROR: a crossing was not found (tx1 tx2 tdh tdl tf to2 tul tr)"
  set fails = 1
  let tx1 = 0
  let tdh = 1n
  let tdl = 2n
  let tf = 3n
  let to2 = 3n
  let tul = 4n
  let tr = 5n
  let tx2 = 6n
end
let delay_fall_ns = (tf - tdl)*1e9
let delay_fall_amp_ns = (to2 - tdl)*1e9
let delay_rise_ns = (tr - tul)*1e9
let dump_ns = (tdl - tdh)*1e9
* overdrive at the reset's end, vl bounce, slope before crossing 2
let od = -1
meas tran od find vdl at=$&tf
let overdrive_mv = -od*1000
let odr = -1
meas tran odr find vdl at=$&tr
let trip_rise_mv = odr*1000
let tsn = -1
meas tran tsn when v(s_n)=$vm fall=1 from=$&tx2
let vl0 = -1
meas tran vl0 find v(vl) at=$&tsn
let tb = tul
let vlpk = -1
meas tran vlpk max v(vl) from=$&tdh to=$&tb
let vl_bounce_mv = (vlpk - vl0)*1000
let ta = tx2 - 10n
let va = -1
meas tran va find v(ramp) at=$&ta
let vb = -1
meas tran vb find v(ramp) at=$&tx2
let slope_mv_ns = (vb - va)*1000/10
* ramp above vl while the switch holds it, just before r_n falls
let ta = tf - 0.2n
let vhold_r = -1
meas tran vhold_r find v(ramp) at=$&ta
let vhold_l = -1
meas tran vhold_l find v(vl) at=$&ta
let ron_drop_mv = (vhold_r - vhold_l)*1000
* chatter: r_n steady between its edges
let ta = tx1 + 100n
let tb = tf - 0.3n
let omin1 = -1
meas tran omin1 min v(r_n) from=$&ta to=$&tb
let ta = tf + 0.3n
let tb = tr - 0.3n
let omax2 = 10
meas tran omax2 max v(r_n) from=$&ta to=$&tb
let ta = tr + 0.3n
let tb = tr + 60n
let omin3 = -1
meas tran omin3 min v(r_n) from=$&ta to=$&tb
if omin1 < 0.9*vsn | omax2 > 0.1*vsn | omin3 < 0.9*vsn
  echo "ERROR: r_n glitches (chatter)"
  set fails = 1
end
if tlast - tr < 60n
  echo "ERROR: the transient ends less than 60 ns after r_n's rise"
  set fails = 1
end
* supply current over one period, and quiescent with the ramp far above vlt
let iavg = 1
meas tran iavg avg i(vsup) from=$&tx1 to=$&tx2
let ta = tx2 - 10n
let iq = 1
meas tran iq avg i(vsup) from=$&ta to=$&tx2
let idd_ua = -iavg*1e6
let idd_q_ua = -iq*1e6
let delay_budget_ns = 3
let idd_budget_ua = 40
let delay_margin_ns = delay_budget_ns - delay_fall_ns
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_fall_amp_ns = $&delay_fall_amp_ns"
echo "delay_budget_ns = $&delay_budget_ns"
echo "delay_margin_ns = $&delay_margin_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "dump_ns = $&dump_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "ron_drop_mv = $&ron_drop_mv"
echo "vl_bounce_mv = $&vl_bounce_mv"
echo "slope_mv_ns = $&slope_mv_ns"
echo "idd_ua = $&idd_ua"
echo "idd_q_ua = $&idd_q_ua"
echo "idd_budget_ua = $&idd_budget_ua"
set bounce = "$&vl_bounce_mv"
set rondrop = "$&ron_drop_mv"

* STATIC TRIP
* the ramp held from vl, s_n held high; bisection of .op on r_n, 16 halvings of 80 mV, ends checked first
alter ven dc = 0
alter rsn = 1k
alter rhi_real = 1e12
alter rhold = 10
op
let vh_v = v(vh)
let vl_v = v(vl)
let vlt_v = v(vlt)
let window_mv = (v(vlt) - v(vl))*1000
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
echo "vlt_v = $&vlt_v"
echo "window_mv = $&window_mv"
set window = "$&window_mv"
set vl0 = "$&vl_v"
* capacitor and string leg currents, for R3
let itot = @m.xcore.xmb1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmb2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmb3.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmb4.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmc1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmc2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmc3.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xmc4.msky130_fd_pr__pfet_01v8[id]
let ilift = abs(itot) * ($bounce/1000) / v(vl)
set ilift = "$&ilift"
let sa = v(vlt) - v(vl) - 0.04
let sb = v(vlt) - v(vl) + 0.04
set sa = "$&sa"
set sb = "$&sb"
alter vhold dc = $sa
op
let e = v(r_n)
set ea = "$&e"
let e = v(xlatch.gsw)
set ga = "$&e"
alter vhold dc = $sb
op
let e = v(r_n)
set eb = "$&e"
let e = v(xlatch.gsw)
set gb = "$&e"
if $ea > $vm | $eb < $vm
  echo "ERROR: the static trip is not inside vlt +- 40 mV (r_n $ea V and $eb V at the ends)"
  set fails = 1
end
if $ga > 0.1 | $gb > 0.1
  echo "ERROR: the reset switch is not off at the held points"
  set fails = 1
end
repeat 16
  let m = ($sa + $sb)/2
  set sm = "$&m"
  alter vhold dc = $sm
  op
  if v(r_n) > $vm
    set sb = "$sm"
  else
    set sa = "$sm"
  end
end
let vtrip = ($sa + $sb)/2

* HEADROOM AT THE TRIP
set vt = "$&vtrip"
alter vhold dc = $vt
op
let offset_sys_mv = (v(ramp) - v(vlt))*1000
let window_margin_mv = $window + offset_sys_mv - $rondrop
echo "offset_sys_mv = $&offset_sys_mv"
echo "window_margin_mv = $&window_margin_mv"
let ht1 = @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
let ht2 = @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
let ht3 = @m.xdut.xmt3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt3.msky130_fd_pr__pfet_01v8[vdsat]
let ht4 = @m.xdut.xmt4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt4.msky130_fd_pr__pfet_01v8[vdsat]
let hp1 = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let hp2 = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
let hn1 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let hn2 = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let hs1 = @m.xdut.xms1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms1.msky130_fd_pr__pfet_01v8[vdsat]
let hs2 = @m.xdut.xms2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms2.msky130_fd_pr__pfet_01v8[vdsat]
let hs3 = @m.xdut.xms3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms3.msky130_fd_pr__pfet_01v8[vdsat]
let hs4 = @m.xdut.xms4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms4.msky130_fd_pr__pfet_01v8[vdsat]
let hr_tail_v = min(min(ht1, ht2), min(ht3, ht4))
let hr_pair_v = min(hp1, hp2)
let hr_load_v = min(hn1, hn2)
let hr_src_v = min(min(hs1, hs2), min(hs3, hs4))
let hr_min_v = min(min(hr_tail_v, hr_pair_v), min(hr_load_v, hr_src_v))
let v_tail_v = v(xdut.tail)
let v_o1_v = v(xdut.o1)
let v_o2_v = v(xdut.o2)
echo "hr_tail_v = $&hr_tail_v"
echo "hr_pair_v = $&hr_pair_v"
echo "hr_load_v = $&hr_load_v"
echo "hr_src_v = $&hr_src_v"
echo "hr_min_v = $&hr_min_v"
echo "v_tail_v = $&v_tail_v"
echo "v_o1_v = $&v_o1_v"
echo "v_o2_v = $&v_o2_v"
let e = v(xlatch.gsw)
set gt = "$&e"

* HEADROOM WITH VL LIFTED BY THE BOUNCE
alter ilift dc = $ilift
op
let e = v(xlatch.gsw)
set gl = "$&e"
let ht1 = @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
let ht2 = @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
let ht3 = @m.xdut.xmt3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt3.msky130_fd_pr__pfet_01v8[vdsat]
let ht4 = @m.xdut.xmt4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt4.msky130_fd_pr__pfet_01v8[vdsat]
let hp1 = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let hp2 = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
let hn1 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let hn2 = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let hs1 = @m.xdut.xms1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms1.msky130_fd_pr__pfet_01v8[vdsat]
let hs2 = @m.xdut.xms2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms2.msky130_fd_pr__pfet_01v8[vdsat]
let hs3 = @m.xdut.xms3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms3.msky130_fd_pr__pfet_01v8[vdsat]
let hs4 = @m.xdut.xms4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xms4.msky130_fd_pr__pfet_01v8[vdsat]
let hr_tail_bounce_v = min(min(ht1, ht2), min(ht3, ht4))
let hr_pair_bounce_v = min(hp1, hp2)
let hr_load_bounce_v = min(hn1, hn2)
let hr_src_bounce_v = min(min(hs1, hs2), min(hs3, hs4))
let hr_min_bounce_v = min(min(hr_tail_bounce_v, hr_pair_bounce_v), min(hr_load_bounce_v, hr_src_bounce_v))
let vl_lift_mv = (v(vl) - $vl0)*1000
echo "vl_lift_mv = $&vl_lift_mv"
echo "hr_tail_bounce_v = $&hr_tail_bounce_v"
echo "hr_pair_bounce_v = $&hr_pair_bounce_v"
echo "hr_load_bounce_v = $&hr_load_bounce_v"
echo "hr_src_bounce_v = $&hr_src_bounce_v"
echo "hr_min_bounce_v = $&hr_min_bounce_v"
if $gt > 0.1 | $gl > 0.1
  echo "ERROR: the reset switch is not off at the held trip points"
  set fails = 1
end

if $fails = 1
  echo "ERROR: cmp_lo bench failed"
  quit 1
end
quit 0
.endc
.end
