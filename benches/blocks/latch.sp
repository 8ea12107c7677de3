* dcl_latch bench: set, hold, both low (reset must win), reset, hold, a set/reset cycle; then a sync request that sets, one that r_n low must block, and the armed timer after each clk rise
* inv_2, buf_1 and and2_1 come from the configuration's [spice] include

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0

* BIAS
* pb for the armed timer from the macro's own bias block, 2 uA into the pin
Vaux vaux 0 {vdd}
Ibias vaux ibias 2u
Rbias ibias 0 10meg
Xbias vaux vss ibias nb pb dcl_bias
Cw_pb pb vss 43f

* INPUTS
* PWL through 1 kohm, a few fF of wire at the pins
Vsn sn_s 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd}
+ 28n {vdd} 28.1n 0 31n 0 31.1n {vdd})
Vrn rn_s 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0 23n 0 23.1n {vdd} 34n {vdd} 34.1n 0 38n 0 38.1n {vdd}
+ 130n {vdd} 130.1n 0 134n 0 134.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd})
Rsn sn_s s_n 1k
Rrn rn_s r_n 1k
Csn s_n vss 3f
Crn r_n vss 3f
* sreq from a kit buf_1, as the logic's _1 output: a pulse at 120 ns that the logic clears once clk is
* low, and one at 202 ns while r_n is low
Vsq sq_s 0 dc 0 pwl(0 0 120n 0 120.1n {vdd} 124n {vdd} 124.1n 0 202n 0 202.1n {vdd} 206n {vdd} 206.1n 0)
Xsq sq_s vss vss vddl vddl sreq sky130_fd_sc_hd__buf_1
Csq sreq vss 15f

* LATCH UNDER TEST
Xdut vdd vss s_n sreq r_n pb ramp vl clk armed dcl_latch

* TIMING CAPACITOR
* 3.1 pF MIM ramp to vl, 50 fF ramp to vss, precharged 0.8 V above vl
Xct ramp vl sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4 m=1
Cramp ramp vss 50f
.ic v(ramp)=1.0 v(vl)=0.2
* R_on test current, 0 in the transient; 1 Gohm fixes the ramp in the off-state op
Itest vl ramp dc 0
Rprobe ramp rprb 1G
Vprobe rprb 0 dc 1.0
* vl at 0.2 V through 10 kohm, 3 pF MIM to vss
Vvl vls 0 dc 0.2
Rvl vls vl 10k
Xcvl vl vss sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8 m=1

* CLK LOAD
* inv_2 on its own supply, so that idd is the block's alone; the logic's clk pins and the slope
* block's input as 15 fF
Xload clk vss vss vddl vddl clkb sky130_fd_sc_hd__inv_2
Cclk clk vss 20f
Cclkw clk vss 15f
Cclkl clk vss 15f

* ARMED LOAD
* a logic input (and2_1) and 15 fF of wire
Xarm armed vddl vss vss vddl vddl armq sky130_fd_sc_hd__and2_1
Carm armed vss 15f

* START-UP INSTANCES
* inputs at hold, q and qb forced equal at t = 0
Vdds vdds 0 {vdd}
Xs0 vdds vss vdds vss vdds pb ramps0 vls clks0 arms0 dcl_latch
Xs1 vdds vss vdds vss vdds pb ramps1 vls clks1 arms1 dcl_latch
Xsm vdds vss vdds vss vdds pb rampsm vls clksm armsm dcl_latch
Cs0 ramps0 vss 100f
Cs1 ramps1 vss 100f
Csm rampsm vss 100f
Cls0 clks0 vss 20f
Cls1 clks1 vss 20f
Clsm clksm vss 20f
.ic v(xs0.q)=0 v(xs0.qb)=0 v(xs1.q)={vdd} v(xs1.qb)={vdd} v(xsm.q)={vdd/2} v(xsm.qb)={vdd/2}

.control
* TRANSIENT
set wr_singlescale
save v(s_n) v(r_n) v(sreq) v(ramp) v(vl) v(clk) v(armed) v(xdut.gsw) v(xdut.q) v(xdut.qb) v(xdut.ta) i(vdd) v(vdd)
+ v(rprb) v(xs0.q) v(xs0.qb) v(xs1.q) v(xs1.qb) v(xsm.q) v(xsm.qb) v(clks0) v(clks1) v(clksm)
tran 2p 215n
let fails = 0
let vs = v(vdd)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
let vr = v(ramp) - v(vl)
let vgs_sw = v(xdut.gsw) - v(vl)
* a measure that fails leaves its sentinel -1 and fails the run
let t_set_on = -1
let t_set_on2 = -1
let t_reset_off = -1
let t_reset_off2 = -1
let t_clk_rise = -1
let t_clk_rise2 = -1
let t_clk_fall = -1
let t_clk_fall2 = -1
let clk_tr = -1
let clk_tf = -1
let t_dis = -1
let t_tail = -1
let vr_a1 = -1
let vr_b1 = -1
let vr_a2 = -1
let vr_b2 = -1
let q_cyc = -1
let t_sreq = -1
let t_sreq_on = -1
let t_arm1 = -1
let t_arm2 = -1
let t_arm_fall = -1
* set: s_n at 50% to switch gate at 90%
meas tran t_set_on trig v(s_n) val=$&v50 fall=1 td=4n targ v(xdut.gsw) val=$&v90 rise=1 td=4n
meas tran t_set_on2 trig v(s_n) val=$&v50 fall=1 td=27n targ v(xdut.gsw) val=$&v90 rise=1 td=27n
* reset: r_n at 50% to switch VGS below 0.4 V, below Vt at every corner
meas tran t_reset_off trig v(r_n) val=$&v50 fall=1 td=14n targ vgs_sw val=0.4 fall=1 td=14n
meas tran t_reset_off2 trig v(r_n) val=$&v50 fall=1 td=33n targ vgs_sw val=0.4 fall=1 td=33n
* clock
meas tran t_clk_rise trig v(r_n) val=$&v50 fall=1 td=14n targ v(clk) val=$&v50 rise=1 td=14n
meas tran t_clk_rise2 trig v(r_n) val=$&v50 fall=1 td=33n targ v(clk) val=$&v50 rise=1 td=33n
meas tran t_clk_fall trig v(s_n) val=$&v50 fall=1 td=4n targ v(clk) val=$&v50 fall=1 td=4n
meas tran t_clk_fall2 trig v(s_n) val=$&v50 fall=1 td=27n targ v(clk) val=$&v50 fall=1 td=27n
meas tran clk_tr trig v(clk) val=$&v10 rise=1 td=14n targ v(clk) val=$&v90 rise=1 td=14n
meas tran clk_tf trig v(clk) val=$&v90 fall=1 td=4n targ v(clk) val=$&v10 fall=1 td=4n
* discharge to within 5 mV of vl; the tail from 50 mV to 5 mV gives R_on C
meas tran t_dis trig v(s_n) val=$&v50 fall=1 td=4n targ vr val=5m fall=1 td=4n
meas tran t_tail trig vr val=50m fall=1 td=4n targ vr val=5m fall=1 td=4n
* injection at turn-off
meas tran vr_a1 find vr at=15.9n
meas tran vr_b1 find vr at=19.5n
meas tran vr_a2 find vr at=33.9n
meas tran vr_b2 find vr at=37.5n
* supply: charge of one set and reset cycle, static current at hold, peak
let idd = -i(vdd)
meas tran q_cyc integ idd from=27n to=42n
meas tran idd_static avg idd from=41n to=42n
meas tran idd_peak max idd from=4n to=42n
* sync request: sreq at 50% to clk at 50%, and to the switch gate at 90%
meas tran t_sreq trig v(sreq) val=$&v50 rise=1 td=119n targ v(clk) val=$&v50 fall=1 td=119n
meas tran t_sreq_on trig v(sreq) val=$&v50 rise=1 td=119n targ v(xdut.gsw) val=$&v90 rise=1 td=119n
* armed: from clk's rise at 34 ns and at 130 ns to armed's rise, and from clk's fall to armed's fall
meas tran t_arm1 trig v(clk) val=$&v50 rise=1 td=34n targ v(armed) val=$&v50 rise=1 td=34n
meas tran t_arm2 trig v(clk) val=$&v50 rise=1 td=130n targ v(armed) val=$&v50 rise=1 td=130n
meas tran t_arm_fall trig v(clk) val=$&v50 fall=1 td=119n targ v(armed) val=$&v50 fall=1 td=119n
* clk at its rail between edges
meas tran clk_min_h1 min v(clk) from=0.5n to=5n
meas tran clk_max_l1 max v(clk) from=6.5n to=16n
meas tran clk_min_h2 min v(clk) from=17.5n to=28n
meas tran clk_max_l2 max v(clk) from=29.5n to=34n
meas tran clk_min_h3 min v(clk) from=35.5n to=119n
meas tran clk_max_l3 max v(clk) from=124n to=130n
meas tran clk_min_h4 min v(clk) from=132n to=215n
meas tran q_bothlow find v(xdut.q) at=19.5n
meas tran clk_bothlow find v(clk) at=19.5n
* sreq while r_n is low: q stays low and clk high
meas tran q_blocked max v(xdut.q) from=200n to=212n
* armed: low through a clk high time of 12 ns, and low while clk is low after its fall
meas tran arm_short max v(armed) from=17n to=28n
meas tran arm_low max v(armed) from=125n to=130n
* start-up instances at 3 ns
meas tran s0_dq find v(xs0.q) at=3n
meas tran s0_dqb find v(xs0.qb) at=3n
meas tran s1_dq find v(xs1.q) at=3n
meas tran s1_dqb find v(xs1.qb) at=3n
meas tran sm_dq find v(xsm.q) at=3n
meas tran sm_dqb find v(xsm.qb) at=3n


* FIGURES
* glitch: the largest excursion of clk from its rail
let glitch = vs - clk_min_h1
if clk_max_l1 > glitch
  let glitch = clk_max_l1
end
if vs - clk_min_h2 > glitch
  let glitch = vs - clk_min_h2
end
if clk_max_l2 > glitch
  let glitch = clk_max_l2
end
if vs - clk_min_h3 > glitch
  let glitch = vs - clk_min_h3
end
if clk_max_l3 > glitch
  let glitch = clk_max_l3
end
if vs - clk_min_h4 > glitch
  let glitch = vs - clk_min_h4
end
let glitch_mv = 1000*glitch
let stuck_starts = 0
if abs(s0_dq - s0_dqb) < 0.8*vs
  let stuck_starts = stuck_starts + 1
end
if abs(s1_dq - s1_dqb) < 0.8*vs
  let stuck_starts = stuck_starts + 1
end
if abs(sm_dq - sm_dqb) < 0.8*vs
  let stuck_starts = stuck_starts + 1
end
let reset_wins = 0
if q_bothlow < v10
  if clk_bothlow > v90
    let reset_wins = 1
  end
end
let sreq_blocked = 0
if q_blocked < v10
  let sreq_blocked = 1
end
let injection_mv = 1000*(vr_b1 - vr_a1)
let injection2_mv = 1000*(vr_b2 - vr_a2)
let r_on_tail = t_tail/(ln(10)*3.1e-12)
let idd_4mhz_ua = q_cyc*4e6*1e6

let vdd_v = vs
print vdd_v
set vsup = "$&vs"
let t_set_on_ns = t_set_on*1e9
let t_set_on2_ns = t_set_on2*1e9
let t_reset_off_ns = t_reset_off*1e9
let t_reset_off2_ns = t_reset_off2*1e9
let t_clk_rise_ns = t_clk_rise*1e9
let t_clk_rise2_ns = t_clk_rise2*1e9
let t_clk_fall_ns = t_clk_fall*1e9
let t_clk_fall2_ns = t_clk_fall2*1e9
let clk_rise_10_90_ns = clk_tr*1e9
let clk_fall_90_10_ns = clk_tf*1e9
let t_discharge_5mv_ns = t_dis*1e9
let idd_static_ua = idd_static*1e6
let idd_peak_ma = idd_peak*1e3
let q_cycle_fc = q_cyc*1e15
let sreq_clk_fall_ns = t_sreq*1e9
let sreq_switch_on_ns = t_sreq_on*1e9
let armed_delay_ns = t_arm1*1e9
let armed_delay2_ns = t_arm2*1e9
let armed_fall_ns = t_arm_fall*1e9
let armed_short_mv = 1000*arm_short
let armed_low_mv = 1000*arm_low
print t_set_on_ns t_set_on2_ns t_reset_off_ns t_reset_off2_ns t_clk_rise_ns t_clk_rise2_ns t_clk_fall_ns t_clk_fall2_ns
print clk_rise_10_90_ns clk_fall_90_10_ns t_discharge_5mv_ns r_on_tail injection_mv injection2_mv
print q_cycle_fc idd_4mhz_ua idd_static_ua idd_peak_ma glitch_mv reset_wins stuck_starts
print sreq_clk_fall_ns sreq_switch_on_ns sreq_blocked armed_delay_ns armed_delay2_ns armed_fall_ns armed_short_mv armed_low_mv

* failed measures fail the run
if t_set_on < 0 or t_set_on2 < 0 or t_reset_off < 0 or t_reset_off2 < 0
  let fails = fails + 1
end
if t_clk_rise < 0 or t_clk_rise2 < 0 or t_clk_fall < 0 or t_clk_fall2 < 0
  let fails = fails + 1
end
if clk_tr < 0 or clk_tf < 0 or t_dis < 0 or t_tail < 0 or q_cyc < 0
  let fails = fails + 1
end
if vr_a1 = -1 or vr_b1 = -1 or vr_a2 = -1 or vr_b2 = -1
  let fails = fails + 1
end
if t_sreq < 0 or t_sreq_on < 0 or t_arm1 < 0 or t_arm2 < 0 or t_arm_fall < 0
  let fails = fails + 1
end


* R_ON
* latch set, vl at 0.45 V, 1 mA through the switch
alter vsn dc = 0
alter vrn dc = $vsup
alter vvl dc = 0.45
alter itest dc = 1m
op
let r_on_ohm = v(ramp,vl)/1m
let vgs_on = v(xdut.gsw) - v(vl)
print r_on_ohm vgs_on
set ronv = "$&r_on_ohm"

* DRAIN LOAD ON RAMP
* switch off, ramp at 1.0 V
alter vsn dc = $vsup
alter vrn dc = 0
alter vvl dc = 0.2
alter itest dc = 0
op
let c_drain_ff = 1e15*(@m.xdut.xmsw.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xmsw.msky130_fd_pr__nfet_01v8[cgdo] + abs(@m.xdut.xmsw.msky130_fd_pr__nfet_01v8[cdd]))
let i_off_na = (v(rprb) - v(ramp))
print c_drain_ff i_off_na
setplot tran1
let r_on_ohm = $ronv


* BLOCK TARGETS
if r_on_ohm > 80 or clk_tr > 1n or clk_tf > 1n or t_clk_rise > 1n or t_clk_rise2 > 1n
  let fails = fails + 1
end
if reset_wins < 1 or stuck_starts > 0 or glitch_mv > 100
  let fails = fails + 1
end
* the sync path: 5 ns from the sync edge, of which the logic takes up to 3
if sreq_blocked < 1 or t_sreq > 2n
  let fails = fails + 1
end
if t_arm1 < 15n or t_arm1 > 60n or t_arm2 < 15n or t_arm2 > 60n or armed_short_mv > 100 or armed_low_mv > 100
  let fails = fails + 1
end
let latch_fails = fails
print latch_fails
if fails > 0
  echo "ERROR: dcl_latch bench failed ($&fails checks)"
  quit 1
end
quit 0
.endc
.end
