ripple: 20 mV of sine on the macro's supply at 1, 3.9 and 16 MHz, the spread of 10 consecutive periods
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
.csparam vhalf={vdd/2}
.csparam vnom={vdd}
* KLU and a 0.5 ns step limit: the logic's cells are most of the netlist. trtol 1, not 7: at 7 a
* step across a clk edge flipped every flop of the logic at once (design note 18).
.options klu trtol=1
.control
save v(clk)
let vm = vhalf
set vm = "$&vm"
let spread_max = 0
set label = ( at_1mhz_pct at_3mhz9_pct at_16mhz_pct )
let k2 = 0
foreach fr 1e6 3.9e6 16e6
  let k2 = k2 + 1
  set lab = "$label[$&k2]"
  * the supply alone ripples: 20 mV amplitude about the corner's supply
  alter @vsup[sin] = [ $&vnom 20m $fr 0 ]
  tran 0.1n 4.2u 0 0.5n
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
    echo "ripple: fewer than twelve clk edges at $fr Hz"
    quit 1
  end
  let per = tlist[1,10] - tlist[0,9]
  let pmean = mean(per)
  let spread = 100*(vecmax(per) - vecmin(per))/pmean
  echo "ripple_spread_$lab = $&spread"
  if spread > spread_max
    let spread_max = spread
  end
end
echo "ripple_spread_pct = $&spread_max"
.endc
.end
