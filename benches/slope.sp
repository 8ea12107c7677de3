slope: islope of the free-running macro into 10 kohm and into a 1.0 V source, three whole periods after settling
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
.csparam vhalf={vdd/2}
* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
* Gear integration: the trapezoidal rule rings on the current into Csense, by a few tenths of a
* microampere from one step to the next, and that would read as deviation from the line.
option method=gear
save v(ramp) v(clk) i(vslope)
let vm = vhalf
set vm = "$&vm"

* ONE RUN A LOAD
* Load 1 is the fixture's sense network. Load 2 holds the pin at 1.0 V through 2 ohm, the top of the
* output's compliance, and Csense then sees no swing.
foreach load 1 2
  if $load eq 2
    alter rsense = 2
    alter vsense dc = 1.0
  end
  * in segments: pauses at 0.8 us and every 0.1 us after, ends 40 ns past the fifth rising clk edge
  * (the last figure is 15 ns after the clk fall before it), or at 1.8 us
  let t_stop = 1.8e-6
  let t_next = 0.8e-6
  set t_next = "$&t_next"
  delete all
  stop when time > $t_next
  tran 0.1n 1.8u 0 0.5n
  let seg = 0
  while seg lt 20
    let seg = seg + 1
    let t_end = time[length(time)-1]
    if (t_end ge 0.999*t_stop) or (t_end lt 0.999*$t_next)
      break
    end
    * rising edges so far, counted on the vector so that no measure fails
    let clk_up = v(clk) gt $vm
    let last = length(clk_up) - 1
    let clk_before = clk_up[0,last-1]
    let clk_after = clk_up[1,last]
    let rises = mean((clk_after - clk_before) gt 0)*length(clk_after)
    if rises gt 4.5
      meas tran tr5_seen when v(clk)=$vm rise=5
      if t_end ge (tr5_seen + 40e-9)
        break
      end
    end
    let t_next = t_end + 0.1e-6
    set t_next = "$&t_next"
    delete all
    if t_next lt t_stop
      stop when time > $t_next
    else
      set t_next = "$&t_stop"
    end
    resume
  end
  delete all
  * period
  * The first period is left out: d starts from the operating point, not from a reset.
  let tr2 = -1
  let tr5 = -1
  meas tran tr2 when v(clk)=$vm rise=2
  meas tran tr5 when v(clk)=$vm rise=5
  if tr5 <= tr2
    echo "ERROR: fewer than five rising clk edges (load $load)"
    quit 1
  end
  let freq = 3e-6/(tr5 - tr2)

  * worst of three periods
  let ipk_max = -1
  let ipk_min = 1
  let nl_max = 0
  let reset_max = -1
  let ideal_max = -1
  let valley_max = 0
  let k = 2
  while k < 5
    let kn = k + 1
    let tra = -1
    let trb = -1
    let tfa = -1
    meas tran tra when v(clk)=$vm rise=$&k
    meas tran trb when v(clk)=$vm rise=$&kn
    meas tran tfa when v(clk)=$vm fall=1 from=$&tra
    if (tfa <= tra) | (trb <= tfa)
      echo "ERROR: no clk fall inside period $&k (load $load)"
      quit 1
    end

    * ramp levels and current peak
    let vmin = 10
    let vmax = -10
    let ipk = -1
    meas tran vmin min v(ramp) from=$&tra to=$&trb
    meas tran vmax max v(ramp) from=$&tra to=$&trb
    meas tran ipk max i(vslope) from=$&tra to=$&tfa
    let amp = vmax - vmin
    if amp < 0.1
      echo "ERROR: no ramp in period $&k (load $load)"
      quit 1
    end
    if ipk > ipk_max
      let ipk_max = ipk
    end
    if ipk < ipk_min
      let ipk_min = ipk
    end

    * current at the valley, as clk rises
    let iv = 1
    meas tran iv find i(vslope) at=$&tra
    if abs(iv) > abs(valley_max)
      let valley_max = iv
    end

    * deviation from the line through the 10% and 90% points, against the ramp voltage
    let v10 = vmin + 0.1*amp
    let v90 = vmin + 0.9*amp
    let t10 = -1
    let t90 = -1
    meas tran t10 when v(ramp)=$&v10 rise=1 from=$&tra
    meas tran t90 when v(ramp)=$&v90 rise=1 from=$&tra
    if (t10 <= tra) | (t90 <= t10) | (t90 >= tfa)
      echo "ERROR: ramp's 10% and 90% points not inside the on-time of period $&k (load $load)"
      quit 1
    end
    let i10 = -1
    let i90 = -1
    meas tran i10 find i(vslope) at=$&t10
    meas tran i90 find i(vslope) at=$&t90
    let dev = abs(i(vslope) - (i10 + (v(ramp) - v10)*(i90 - i10)/(v90 - v10)))
    let devmax = -1
    meas tran devmax max dev from=$&t10 to=$&t90
    if devmax < 0
      echo "ERROR: no deviation measured in period $&k (load $load)"
      quit 1
    end
    let nl = 100*devmax/ipk
    if nl > nl_max
      let nl_max = nl
    end

    * current out of the pin 15 ns after clk falls
    * When clk is low for less than 15 ns, the next ramp has already begun, so the ideal line's own
    * current there (ramp over its valley) is printed beside it.
    let tr15 = tfa + 15e-9
    let ir = -1
    let vr15 = -1
    meas tran ir find i(vslope) at=$&tr15
    meas tran vr15 find v(ramp) at=$&tr15
    if ir > reset_max
      let reset_max = ir
    end
    let iideal = ipk*(vr15 - vmin)/amp
    if iideal > ideal_max
      let ideal_max = iideal
    end
    let k = k + 1
  end

  * each tran opens a new plot, so the figures are kept as variables
  let ipk_max = 1e6*ipk_max
  let ipk_min = 1e6*ipk_min
  let reset_max = 1e6*reset_max
  let ideal_max = 1e6*ideal_max
  let valley_max = 1e6*valley_max
  if $load eq 1
    set f1 = "$&freq"
    set ipk1 = "$&ipk_max"
    set ipk1_min = "$&ipk_min"
    set nl1 = "$&nl_max"
    set reset1 = "$&reset_max"
    set ideal1 = "$&ideal_max"
    set valley1 = "$&valley_max"
  else
    set f2 = "$&freq"
    set ipk2 = "$&ipk_max"
    set nl2 = "$&nl_max"
    set reset2 = "$&reset_max"
  end
end

let f1_mhz = $f1
let f2_mhz = $f2
let load_shift_pct = 100*abs($f1 - $f2)/$f1

* FIGURES
echo "islope_peak_ua = $ipk1"
echo "islope_peak_min_ua = $ipk1_min"
echo "islope_nonlin_pct = $nl1"
echo "islope_reset_ua = $reset1"
echo "islope_reset_line_ua = $ideal1"
echo "islope_valley_ua = $valley1"
echo "load_shift_pct = $&load_shift_pct"
echo "freq_10k_mhz = $&f1_mhz"
echo "freq_1v_mhz = $&f2_mhz"
echo "islope_peak_1v_ua = $ipk2"
echo "islope_nonlin_1v_pct = $nl2"
echo "islope_reset_1v_ua = $reset2"
quit 0
.endc
.end
