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
  tran 0.1n 1.6u 0 0.5n
  let vm = $vs/2
  set vm = "$&vm"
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
