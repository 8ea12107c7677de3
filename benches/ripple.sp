ripple: 20 mV of sine on the macro's supply at fripple, the spread of 10 consecutive periods
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
* one ripple frequency a run: the row sweeps 1, 3.9 and 16 MHz
.param fripple=3.9e6
.csparam frc={fripple}
.csparam vhalf={vdd/2}
.csparam vnom={vdd}
* KLU and a 0.5 ns step limit: the logic's cells are most of the netlist. trtol 1, not 7: at 7 a
* step across a clk edge flipped every flop of the logic at once (design note 18).
.options klu trtol=1
.control
save v(clk)
let vm = vhalf
set vm = "$&vm"
* the supply alone ripples: 20 mV amplitude about the corner's supply
alter @vsup[sin] = [ $&vnom 20m $&frc 0 ]
* in segments: pauses at 2 us and every 0.1 us after, ends at the first pause past the twelfth rising
* clk edge, or at 4.2 us
let t_stop = 4.2e-6
let t_next = 2e-6
set t_next = "$&t_next"
stop when time > $t_next
tran 0.1n 4.2u 0 0.5n
let seg = 0
while seg lt 30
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
  if rises gt 11.5
    break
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
* twelve rising edges after the first: ten whole periods from the second
let tlist = vector(11)
let k = 0
while k < 11
  let kk = k + 2
  let te = -1
  meas tran te when v(clk)=$vm rise=$&kk
  let tlist[k] = te
  let k = k + 1
end
if vecmin(tlist) < 0
  echo "ripple: fewer than twelve clk edges at $&frc Hz"
  quit 1
end
let per = tlist[1,10] - tlist[0,9]
let pmean = mean(per)
let spread = 100*(vecmax(per) - vecmin(per))/pmean
echo "ripple_spread_pct = $&spread"
.endc
.end
