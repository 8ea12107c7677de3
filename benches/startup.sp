startup: the macro in its fixture started from every initial ramp voltage and latch state, and from a supply ramp
* Nine cases, one transient each, in one deck:
*   ramp0, rampmid, ramphi, rampvdd: the ramp's initial voltage 0, 0.6 V, 1.2 V (above vh) and {vdd},
*     each with the latch reset (q = 0: switch off, clk high) and set (q = {vdd}: switch on, clk low).
*     Only the ramp and the latch's q are set, by .ic; every other node comes from the operating point.
*     The .ic values are parameters, changed between cases by alterparam and reset.
*   supply: vsup, vaux and the ibias current rise linearly from 0 to {vdd} (2 uA) in t_ramp (the
*     fixture's Ibias is an ideal source that does not follow vaux, so it is ramped with it); vref
*     stays at 0.6 V. No forced state: a plain .op at the supply's t = 0 value (which ignores .ic)
*     gives the free operating point, and the .ic parameters are set to its own ramp and q, so the
*     .ic line restates the free state and forces nothing. (A .if around the .ic would drop it, but
*     any .if makes ngspice read the kit's parameters in order and fail on its forward references.)
* A good start: three consecutive rising clk edges (at vdd/2) after the case's start t0 (0, or the
* time v(vdd) first reaches 99% of {vdd} for the supply case) whose two periods each lie in
* 1/5.6 MHz .. 1/2.8 MHz, and in each of those two cycles the ramp falls below the macro's own vlt
* (min of v(ramp) - v(xdut.vlt) < 0) and rises above its own vh (max of v(ramp) - v(xdut.vh) > 0),
* all by t0 + t_out. Two edges (the ramp at vdd: cmp_hi fires, the switch shorts C, clk rises) are
* not a start. A case also fails when its initial state is not the one it names: ramp and q within
* 5 mV of their .ic at t = 0, and clk high (reset) or low (set); for the supply ramp, ramp and q at
* the free operating point's values and v(vdd) at 0.
* Each measured vector is set to a sentinel before its meas (a failed meas keeps the old value):
* edge times -1 (no edge), window minima +10 and maxima -10 (condition not met). A transient that
* does not reach its stop time fails the case; `destroy all` before each case leaves no old plot
* for a case's measures to read.
* Figures: stuck_starts (cases that failed, of 9; a case the loop did not reach counts as failed),
* cases_run (9); per case ok_CASE (1/0), start_ns_CASE (t0 to the third edge, the end of the second
* full cycle; t_out where stuck), ramp0_v_CASE, q0_v_CASE and clk0_v_CASE (the state at t = 0);
* where stuck, setup_ok_CASE, edges_CASE (rising clk edges counted after t0) and the node voltages
* at the timeout (end_ramp_v_, end_clk_v_, end_q_v_, end_vh_v_, end_vlt_v_).
* Expected failed measures (listed in may_fail): ta, tb, tc (edges a stuck case does not make).
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk declivity
.param ic_ramp=0 ic_q=0
.ic v(ramp)={ic_ramp} v(xdut.xlatch.q)={ic_q}
.csparam vddc={vdd}
.control
* timeout after the case's start, supply rise time, period window (s)
let t_out = 3u
let t_ramp = 2u
let pmin = 1/5.6e6
let pmax = 1/2.8e6
set t_out = "$&t_out"
set t_ramp = "$&t_ramp"
set rname = ( ramp0 rampmid ramphi rampvdd )
set qname = ( reset set )
set nstuck = 0
set ncase = 0
foreach ci 1 2 3 4 5
  foreach qi 1 2
    if ($ci eq 5) and ($qi eq 2)
      break
    end
    let rv = ($ci eq 2)*0.6 + ($ci eq 3)*1.2 + ($ci eq 4)*vddc
    let qv = ($qi eq 2)*vddc
    set rv = "$&rv"
    set qv = "$&qv"
    destroy all
    if $ci eq 5
      set case = supply
* the free operating point with the supply and ibias at 0 (op ignores .ic), then its ramp and q as .ic
      alterparam ic_ramp = 0
      alterparam ic_q = 0
      reset
      alter @vsup[dc] = 0
      alter @vaux[dc] = 0
      alter @ibias[dc] = 0
      op
      let fr = v(ramp)
      let fq = v(xdut.xlatch.q)
      set rv = "$&fr"
      set qv = "$&fq"
      destroy all
      alterparam ic_ramp = $rv
      alterparam ic_q = $qv
      reset
      alter @vsup[dc] = 0
      alter @vaux[dc] = 0
      alter @ibias[dc] = 0
      alter @vsup[pwl] = [ 0 0 $t_ramp $&vddc ]
      alter @vaux[pwl] = [ 0 0 $t_ramp $&vddc ]
      alter @ibias[pwl] = [ 0 0 $t_ramp 2u ]
      let t_stop = t_ramp + t_out
    else
      set case = "$rname[$ci]_$qname[$qi]"
      alterparam ic_ramp = $rv
      alterparam ic_q = $qv
      reset
      let t_stop = t_out
    end
    set t_stop = "$&t_stop"
    save v(ramp) v(clk) v(vdd) v(xdut.vh) v(xdut.vlt) v(xdut.xlatch.q)
    tran 0.1n $t_stop
    let vm = vddc/2
    set vm = "$&vm"
    let t_end = time[length(time)-1]
    meas tran r0 find v(ramp) at=0
    meas tran q0 find v(xdut.xlatch.q) at=0
    meas tran vdd0 find v(vdd) at=0
    meas tran clk0 find v(clk) at=0
* the case's start t0, and whether the deck set up what the case names
    if $ci eq 5
      let vset = 0.99*vddc
      let tset = -1
      meas tran tset when v(vdd)=$&vset rise=1
      let t0 = tset
      let setup_ok = (tset ge 0) and (abs(vdd0) lt 1m)
    else
      let t0 = 0
      if $qi eq 1
        let setup_ok = clk0 gt (0.9*vddc)
      else
        let setup_ok = clk0 lt (0.1*vddc)
      end
    end
    let setup_ok = setup_ok and (abs(r0 - $rv) lt 5m) and (abs(q0 - $qv) lt 5m)
    let t_lim = t0 + t_out
    let setup_ok = setup_ok and (t_end ge 0.999*t_stop)
* the search: slide three consecutive rising edges ta, tb, tc over the run
    let dlo = v(ramp) - v(xdut.vlt)
    let dhi = v(ramp) - v(xdut.vh)
    let ok = 0
    let t_start = t_out
    let nedge = 0
    let ta = -1
    let tb = -1
    if t0 ge 0
      meas tran ta when v(clk)=$vm rise=1 from=$&t0
    end
    if ta ge 0
      let nedge = 1
      meas tran tb when v(clk)=$vm rise=2 from=$&t0
    end
    if tb ge 0
      let nedge = 2
    end
    let k = 3
    while (tb ge 0) and (k le 200)
      let tc = -1
      meas tran tc when v(clk)=$vm rise=$&k from=$&t0
      if tc lt 0
        break
      end
      let nedge = k
      if tc gt t_lim
        break
      end
      let p1 = tb - ta
      let p2 = tc - tb
      if (p1 ge pmin) and (p1 le pmax) and (p2 ge pmin) and (p2 le pmax)
        let lo1 = 10
        let hi1 = -10
        let lo2 = 10
        let hi2 = -10
        meas tran lo1 min dlo from=$&ta to=$&tb
        meas tran hi1 max dhi from=$&ta to=$&tb
        meas tran lo2 min dlo from=$&tb to=$&tc
        meas tran hi2 max dhi from=$&tb to=$&tc
        if (lo1 lt 0) and (hi1 gt 0) and (lo2 lt 0) and (hi2 gt 0)
          let ok = 1
          let t_start = tc - t0
          break
        end
      end
      let ta = tb
      let tb = tc
      let k = k + 1
    end
    let ok = ok and setup_ok
    if ok eq 0
      let t_start = t_out
      let nst = $nstuck + 1
      set nstuck = "$&nst"
    end
    let start_ns = 1e9*t_start
    let nc = $ncase + 1
    set ncase = "$&nc"
    echo "ramp0_v_$case = $&r0"
    echo "q0_v_$case = $&q0"
    echo "clk0_v_$case = $&clk0"
    echo "ok_$case = $&ok"
    echo "start_ns_$case = $&start_ns"
    if ok eq 0
      meas tran e_r find v(ramp) at=$&t_end
      meas tran e_c find v(clk) at=$&t_end
      meas tran e_q find v(xdut.xlatch.q) at=$&t_end
      meas tran e_h find v(xdut.vh) at=$&t_end
      meas tran e_l find v(xdut.vlt) at=$&t_end
      echo "setup_ok_$case = $&setup_ok"
      echo "edges_$case = $&nedge"
      echo "end_ramp_v_$case = $&e_r"
      echo "end_clk_v_$case = $&e_c"
      echo "end_q_v_$case = $&e_q"
      echo "end_vh_v_$case = $&e_h"
      echo "end_vlt_v_$case = $&e_l"
    end
  end
end
* a case the loop did not reach counts as stuck
let nst = $nstuck + 9 - $ncase
echo "cases_run = $ncase"
echo "stuck_starts = $&nst"
.endc
.end
