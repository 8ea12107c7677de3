supply: frequency change of the macro from 1.62 V to 1.98 V, at the corner's process and temperature
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
* the corner's own supply is not used, only printed
.csparam vcorner={vdd}
* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
save v(clk) v(xdut.r_n) v(xdut.s_n) v(xdut.xlatch.q)

* ONE RUN A SUPPLY
* The whole supply moves, the macro's and the auxiliary one.
foreach vs 1.62 1.98
  alter vsup dc=$vs
  alter vaux dc=$vs
  let vm = $vs/2
  set vm = "$&vm"
  * in segments: pauses at 0.6 us and every 0.1 us after, ends 40 ns past the fourth rising clk edge
  * (the last figure is in the clk low time before it), or at 1.6 us
  let t_stop = 1.6e-6
  let t_next = 0.6e-6
  set t_next = "$&t_next"
  delete all
  stop when time > $t_next
  tran 0.1n 1.6u 0 0.5n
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
    if rises gt 3.5
      meas tran tr4_seen when v(clk)=$vm rise=4
      if t_end ge (tr4_seen + 40e-9)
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
  meas tran tr1 when v(clk)=$vm rise=1
  meas tran tr4 when v(clk)=$vm rise=4
  let freq = 3e-6/(tr4 - tr1)

  * worst of three cycles
  let low_max = 0
  let qd_max = -1
  let sn_min = 10
  let k = 1
  while k < 4
    let kn = k + 1
    meas tran tra when v(clk)=$vm rise=$&k
    meas tran trb when v(clk)=$vm rise=$&kn
    meas tran tfa when v(clk)=$vm fall=1 from=$&tra
    let lowt = 1e9*(trb - tfa)
    if lowt > low_max
      let low_max = lowt
    end
    * latch order at the reset's end, first q fall after clk falls
    meas tran trn when v(xdut.r_n)=$vm fall=1 from=$&tfa
    meas tran tqf when v(xdut.xlatch.q)=$vm fall=1 from=$&tfa
    meas tran snr find v(xdut.s_n) at=$&trn
    let qd = 1e9*(tqf - trn)
    if qd > qd_max
      let qd_max = qd
    end
    if snr < sn_min
      let sn_min = snr
    end
    let k = k + 1
  end
  if $vs = 1.62
    set f_lo = "$&freq"
    set low_lo = "$&low_max"
    set qd_lo = "$&qd_max"
    set sn_lo = "$&sn_min"
  else
    set f_hi = "$&freq"
    set low_hi = "$&low_max"
    set qd_hi = "$&qd_max"
    set sn_hi = "$&sn_min"
  end
end

* CHANGE OVER THE 1.62 V FREQUENCY
let fl = $f_lo
let fh = $f_hi
let fchange_pct = 100*abs(fh - fl)/fl

* FIGURES
echo "vdd_corner_v = $&vcorner"
echo "f_1v62_mhz = $f_lo"
echo "f_1v98_mhz = $f_hi"
echo "clk_low_1v62_ns = $low_lo"
echo "clk_low_1v98_ns = $low_hi"
echo "fchange_pct = $&fchange_pct"
echo "q_after_rn_1v62_ns = $qd_lo"
echo "q_after_rn_1v98_ns = $qd_hi"
echo "sn_at_rn_1v62_v = $sn_lo"
echo "sn_at_rn_1v98_v = $sn_hi"
.endc
.end
