supply: frequency change of the macro from 1.62 V to 1.98 V, at the corner's process and temperature
* The deck runs the macro twice, with the whole supply (vsup and vaux of the fixture) at 1.62 V and then
* at 1.98 V; the corner's own {vdd} is printed as vdd_corner_v only. Each run starts from the operating
* point with .ic on the ramp and the latch alone, and measures three whole periods after the first
* (clk rising edges 1 to 4, at half the run's supply), as osc does.
* Figures:
*   f_1v62_mhz, f_1v98_mhz          frequency at each supply: 3 / (t_rise4 - t_rise1)
*   clk_low_1v62_ns, clk_low_1v98_ns  the longest clk-low time (the reset pulse) of the three cycles
*   fchange_pct   = 100 * |f_1v98 - f_1v62| / f_1v62: the change as a magnitude, over the frequency at
*                   1.62 V; a fall and a rise of the same size give the same figure
*   q_after_rn_1v62_ns, q_after_rn_1v98_ns   the latch's order at the reset's end: the longest time from
*                   r_n's fall (cmp_lo: the ramp is below vlt) to q's fall (the switch turns off), both at
*                   half the supply, over the three cycles; q's first fall after clk's fall is taken, so
*                   a q that falls while r_n is still above half the supply gives a negative time
*   sn_at_rn_1v62_v, sn_at_rn_1v98_v   the lowest level of s_n at r_n's fall over the three cycles: near
*                   0 means cmp_hi had not yet released when the reset ended, the both-low case that the
*                   reset-dominant latch must win (q falls all the same)
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk declivity
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
.csparam vcorner={vdd}
.control
save v(clk) v(xdut.r_n) v(xdut.s_n) v(xdut.xlatch.q)
foreach vs 1.62 1.98
  alter vsup dc=$vs
  alter vaux dc=$vs
  tran 0.1n 1.6u
  let vm = $vs/2
  set vm = "$&vm"
  meas tran tr1 when v(clk)=$vm rise=1
  meas tran tr4 when v(clk)=$vm rise=4
  let freq = 3e-6/(tr4 - tr1)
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
let fl = $f_lo
let fh = $f_hi
let fchange_pct = 100*abs(fh - fl)/fl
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
