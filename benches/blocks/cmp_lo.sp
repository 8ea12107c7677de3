dcl_cmp_lo block bench: the reset's dump and the ramp's rise through vlt as the oscillator makes them; delays, offset, current, headroom
* It reads device probes (@m...), which an extraction renumbers: run it with --schematic (make crossings does).
* The comparator sits among the macro's own blocks, so its input is what the oscillator gives it:
* - dcl_bias (pb), dcl_ota and dcl_core: the real ramp (I_C into C at the corner's slope, 2.3 to
*   4.5 mV/ns), the real vlt (the string tap, riding on vl), the real vl (R3 with C_vl, and the
*   bounce that the dump puts on it).
* - dcl_latch: out (r_n) drives the latch's reset input (the r_n inverter, pfet 2 + nfet 1, and the
*   NAND's pfet 2 + stacked nfet 1), and the latch's own switch dumps the ramp from vh + overshoot
*   (about 1.0 V) to vl in under 1 ns (dump_ns), with the real driver and R_on, and holds it there
*   (I_C R_on above vl) until r_n falls.
* - dcl_cmp_hi loads ramp, vh and nb, and its output starts the reset (s_n) as in the oscillator: the
*   dump comes when it does there (from vh + cmp_hi's overshoot), and cmp_hi's second stage has
*   swung before it, kicking nb (and, through dcl_bias, pb, which sets cmp_lo's currents) as it does
*   there. With ideal_hi = 1 s_n comes instead from an ideal comparator (low while ramp > vh, both
*   edges delayed by tdhi, cmp_hi's budget), and dcl_cmp_hi's output drives 5 fF alone: cmp_lo read
*   whatever cmp_hi does (the dump then comes before dcl_cmp_hi has decided, so without its kick).
* - the fixture's ramp load (PWM comparator gate nfet W=2 L=0.5 plus 50 fF), the clk load (inv_2 plus
*   20 fF) and the top's estimated wire loads.
* The comparator has its own supply Vsup (its current is idd); everything else is on Vaux.
* The transient starts from the operating point with the ramp at ramp0 (.ic) and the latch reset.
* The .ic holds the ramp, so I_C leaves through it and vl and vh start I_C R3 (about 0.1 V) low; cycle 1
* settles them (a real reset, R3 C_vl = 30 ns), and the dump after crossing 2 of vh is measured: the
* state in which the oscillator meets its dump, and the whole period before it for the current.
*
* Figures (times in ns):
*   delay_fall_ns      ramp falling through vlt (the dump) -> r_n falling through vdd/2: the timed edge
*                      that ends the reset
*   delay_fall_amp_ns  the same to the second-stage output o2 rising through vdd/2
*   delay_rise_ns      ramp rising through vlt after the reset -> r_n rising through vdd/2 (r_n must be
*                      high again before the ramp reaches vh, or the reset-dominant latch blocks the set)
*   dump_ns            ramp falling through vh -> ramp falling through vlt (the dump as cmp_lo sees it)
*   overdrive_mv       vlt - ramp at r_n's fall (what ended the reset)
*   trip_rise_mv       ramp - vlt at r_n's rise (the slow ramp's dynamic trip)
*   vl_bounce_mv       vl's peak during the reset above its value at s_n's fall (before the switch
*                      closes: the ramp's parasitic charge and the switch's gate charge both land on vl)
*   ron_drop_mv        ramp - vl 0.2 ns before r_n falls (I_C R_on and what is left of the dump)
*   slope_mv_ns        the ramp's slope over the 10 ns before crossing 2
*   idd_ua             the comparator's supply current averaged over the whole period (crossing 1 to 2)
*   idd_q_ua           quiescent, averaged over the 10 ns before crossing 2 (ramp far above vlt)
*   delay_budget_ns, idd_budget_ua   the block budgets (3 ns, 40 uA), to compare
*   delay_margin_ns    3 ns - delay_fall_ns (negative: the budget is missed)
*   window_mv          vlt - vl, the reset window (first .op)
*   offset_sys_mv      static trip: ramp - vlt where r_n crosses vdd/2, the ramp held from vl (s_n high,
*                      latch reset), by bisection of .op
*   window_margin_mv   window_mv + offset_sys_mv - (ramp - vl during the reset hold, I_C R_on): the
*                      overdrive left to end the reset with no mismatch (6 sigma must fit in it)
*   hr_tail_v, hr_pair_v, hr_load_v, hr_src_v   least VDS - VDsat of the tail MT1-4, the pair MP1/2,
*                      the diode loads MN1/2 and the second-stage source MS1-4 at that trip; hr_min_v
*                      the least of these (MN5/6, the second stage's gain devices, are left out, as in
*                      the headroom bench)
*   hr_..._bounce_v, hr_min_bounce_v  the same with vl lifted by the bounce measured above (vlt and vh
*                      ride on it), the pair's common mode at its highest in the oscillator; vl_lift_mv
*                      the lift reached (Ilift = bounce / R3, R3 from the first .op)
*   v_tail_v, v_o1_v, v_o2_v   node voltages at the trip; vh_v, vl_v, vlt_v from the first .op
* A measure that fails voids the run (ngspice error), and the bench also checks its own sentinels,
* r_n's chatter, the switch state at the held points and the transient's length, and quits with
* status 1 on any of them. A missed budget is a figure, not a failure.

.param ramp0=0.5      $ ramp's start (V): 0.45 V or more below vh at every corner
.param ideal_hi=0     $ 1: s_n from the ideal high comparator below instead of dcl_cmp_hi
.param tdhi=3n        $ delay of the ideal high comparator (cmp_hi's block budget)
.param tstop=700n     $ crossing 1 (up to 0.5 V at 2.3 mV/ns, 220 ns) + one period (345 ns at ss) + 100 ns
.csparam tstop={tstop}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

Vsup  vdd  0 {vdd}
Vaux  vdda 0 {vdd}
* the chip around the macro (as benches/fixture.spice): vref 0.6 V through 10 kohm, 2 uA into ibias
Vref_src vref_src 0 0.6
Rref  vref_src vref 10k
Ibias vdda ibias 2u
Rbias ibias 0 10meg

* the macro's blocks as declivity.spice connects them; cmp_lo on its own supply
Xbias  vdda 0 ibias nb pb            dcl_bias
Xota   vdda 0 vref rtop pb pg        dcl_ota
Xcore  vdda 0 pg rtop ramp vh vlt vl dcl_core
Xhi    vdda 0 ramp vh nb hi_out      dcl_cmp_hi
XDUT   vdd  0 ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdda 0 s_n r_n ramp vl clk    dcl_latch
Chi_out hi_out 0 5f
Rhi_real hi_out s_n {1 + ideal_hi*1e12}
* estimated wire loads of declivity.spice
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
* the fixture's output loads
Cramp ramp 0 50f
XMpwm 0 ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xclkload clk 0 0 vdda vdda clkb sky130_fd_sc_hd__inv_2
Cclk clk 0 20f

* ideal high comparator: s_n low while ramp > vh, both edges delayed by tdhi (RC to half swing, then a
* sharp threshold), through 1 kohm into the latch pin (through 1 Tohm, open, unless ideal_hi = 1).
* For the operating points the control below connects it with en = 0 and opens dcl_cmp_hi's output:
* s_n held high, no set.
Ven   en 0 1
Bhi1  hi1 0 V = {vdd} * (1 - v(en) * 0.5 * (1 + tanh((v(ramp) - v(vh)) / 1m)))
Rhi   hi1 hi2 1k
Chi   hi2 0 {tdhi / (1k * ln(2))}
Bhi3  hi3 0 V = {vdd} * 0.5 * (1 + tanh((v(hi2) - {vdd}/2) / 10m))
Rsn   hi3 s_n {1k + (1 - ideal_hi)*1e12}

* ramp holder for the operating points: from vl, as the capacitor leg returns its current into vl
* (VL = (I_S + I_C) R3); 1 Tohm (open) in the transient, 10 ohm when holding. Ilift lifts vl by the
* measured bounce for the last operating point.
Vhold hold vl dc 0.07
Rhold hold ramp 1e12
Ilift 0 vl dc 0

.ic v(ramp)={ramp0} v(xlatch.q)=0
* the held operating points (s_n high, r_n either way) start the latch from reset
.nodeset v(xlatch.q)=0

.control
set fails = 0
let vm = vhalf
set vm = "$&vm"
let vsn = vsupply

* ---------- transient: crossing 1, the dump, the reset's end, the rise through vlt, crossing 2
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
* overdrive at the reset's end, vl's bounce, the ramp's slope before crossing 2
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
* the ramp's height above vl while the switch holds it (I_C R_on), just before r_n falls
let ta = tf - 0.2n
let vhold_r = -1
meas tran vhold_r find v(ramp) at=$&ta
let vhold_l = -1
meas tran vhold_l find v(vl) at=$&ta
let ron_drop_mv = (vhold_r - vhold_l)*1000
* r_n stays high from crossing 1 + 100 ns to the dump, low from its fall to its rise, high from its
* rise to the end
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
* supply current: the whole period, and quiescent with the ramp far above vlt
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

* ---------- static trip: the ramp held from vl, s_n held high, latch reset; bisection of .op on r_n
* (low while ramp < vlt) over vlt +- 40 mV: 16 halvings of 80 mV, to about 1 uV; ends checked first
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
* the ramp's and the string's currents, for R3 (the lift below)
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

* ---------- headroom at the trip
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

* ---------- the same with vl lifted by the measured bounce (vlt and vh ride on it; ramp - vl kept)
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
