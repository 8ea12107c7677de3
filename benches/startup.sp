startup: the macro in its fixture started from every initial ramp voltage and latch state, and from a supply ramp
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Initial ramp and q as parameters, changed between cases by alterparam and reset. No .if may go
* round the .ic: any .if makes ngspice read the kit's parameters in order and fail on their forward
* references.
.param ic_ramp=0 ic_q=0
.ic v(ramp)={ic_ramp} v(xdut.xlatch.q)={ic_q}
.csparam vddc={vdd}
* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
* timeout after the case's start, supply rise time, period window (s)
let t_out = 3u
let t_ramp = 2u
* first pause after the case's start, and each pause after it (s)
let t_first = 0.5u
let t_seg = 0.1u
let pmin = 1/5.6e6
let pmax = 1/2.8e6
set t_out = "$&t_out"
set t_ramp = "$&t_ramp"

* CASES
set rname = ( ramp0 rampmid ramphi rampvdd )
set qname = ( reset set )
set nstuck = 0
set ncase = 0
foreach ci 1 2 3 4 5 6
  foreach qi 1 2
    if ($ci ge 5) and ($qi eq 2)
      break
    end
    let rv = ($ci eq 2)*0.6 + ($ci eq 3)*1.2 + ($ci eq 4)*vddc
    let qv = ($qi eq 2)*vddc
    set rv = "$&rv"
    set qv = "$&qv"
    destroy all
    if $ci ge 5
      * rst_n low while the supply rises; released 50 ns after it, or 1 us after it (late_reset)
      if $ci eq 5
        set case = supply
        let t_rel = t_ramp + 50n
      else
        set case = supply_late_reset
        let t_rel = t_ramp + 1u
      end
      * free operating point at zero supply (op ignores .ic), then its ramp and q as .ic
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
      * Ibias is ramped too: the ideal source does not follow vaux.
      alter @ibias[pwl] = [ 0 0 $t_ramp 2u ]
      let t_rel2 = t_rel + 2n
      alter @vrst[pwl] = [ 0 0 $&t_rel 0 $&t_rel2 $&vddc ]
      let t_stop = t_rel + t_out
    else
      set case = "$rname[$ci]_$qname[$qi]"
      alterparam ic_ramp = $rv
      alterparam ic_q = $qv
      reset
      let t_stop = t_out
    end
    set t_stop = "$&t_stop"

    * RUN
    * In segments: the run pauses at t0 + t_first and every t_seg after, and goes on only while the case
    * has not started, so a case that starts stops at its third good edge and a stuck one runs to t_stop.
    save v(ramp) v(clk) v(vdd) v(xdut.vh) v(xdut.vlt) v(xdut.xlatch.q)
    let vm = vddc/2
    set vm = "$&vm"
    if $ci ge 5
      let t_base = t_rel
    else
      let t_base = 0
    end
    let t_next = t_base + t_first
    if t_next gt t_stop
      let t_next = t_stop
    end
    set t_next = "$&t_next"
    delete all
    stop when time > $t_next
    tran 0.1n $t_stop 0 0.5n
    meas tran r0 find v(ramp) at=0
    meas tran q0 find v(xdut.xlatch.q) at=0
    meas tran vdd0 find v(vdd) at=0
    meas tran clk0 find v(clk) at=0
    let dlo = v(ramp) - v(xdut.vlt)
    let dhi = v(ramp) - v(xdut.vh)
    let ok = 0
    let seg = 0
    while seg lt 40
      let seg = seg + 1
      let t_end = time[length(time)-1]
      let run_ok = t_end ge (0.999*$t_next)

      * START AND SETUP CHECK
      * A supply case starts when the supply is up, or at the reset's release if that comes later.
      if $ci ge 5
        let vset = 0.99*vddc
        let tset = -1
        meas tran tset when v(vdd)=$&vset rise=1
        let t0 = tset
        if t_rel gt t0
          let t0 = t_rel
        end
        let setup_ok = (tset ge 0) and (abs(vdd0) lt 1m)
      else
        let t0 = 0
        if $qi eq 1
          let setup_ok = clk0 gt (0.9*vddc)
        else
          let setup_ok = clk0 lt (0.1*vddc)
        end
      end
      let setup_ok = setup_ok and (abs(r0 - $rv) lt 5m) and (abs(q0 - $qv) lt 5m) and run_ok
      let t_lim = t0 + t_out

      * THREE GOOD EDGES
      * Three consecutive rising edges slide over the run so far. A failed meas keeps its old value, so
      * every measured vector is set to a sentinel first.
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
        * both periods in the window, the ramp through vlt and vh in each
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

      * NEXT SEGMENT
      * done once started, at the timeout, or when the transient stopped short of its pause
      if ok or (run_ok eq 0) or (t_end ge 0.999*t_stop)
        break
      end
      let t_next = t_end + t_seg
      set t_next = "$&t_next"
      delete all
      if t_next lt t_stop
        stop when time > $t_next
      else
        set t_next = "$&t_stop"
      end
      resume
      let dlo = v(ramp) - v(xdut.vlt)
      let dhi = v(ramp) - v(xdut.vh)
    end
    delete all

    * CASE FIGURES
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
    * where stuck, the state at the timeout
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

* TOTALS
* a case the loop did not reach counts as stuck
let nst = $nstuck + 10 - $ncase
echo "cases_run = $ncase"
echo "stuck_starts = $&nst"
.endc
.end
