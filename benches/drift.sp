drift: frequency of the macro at -40, 27 and 125 C, at typical process and supply
* The deck sets the temperature itself (option temp) and runs the macro three times; each run starts
* from the operating point with .ic on the ramp and the latch alone and measures three whole periods
* after the first (clk rising edges 1 to 4, at vdd/2), as osc does.
* Figures:
*   f_m40_mhz, f_27_mhz, f_125_mhz   frequency at each temperature: 3 / (t_rise4 - t_rise1)
*   drift_pct = 100 * (f_max - f_min) / f_27, over the three temperatures: the whole spread, whichever
*               end is high
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk declivity
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
.csparam vhalf={vdd/2}
.control
save v(clk)
let vm = vhalf
set vm = "$&vm"
foreach tc -40 27 125
  option temp=$tc
  tran 0.1n 1.6u
  meas tran tr1 when v(clk)=$vm rise=1
  meas tran tr4 when v(clk)=$vm rise=4
  let freq = 3e-6/(tr4 - tr1)
  if $tc = -40
    set f_a = "$&freq"
  end
  if $tc = 27
    set f_b = "$&freq"
  end
  if $tc = 125
    set f_c = "$&freq"
  end
end
let fa = $f_a
let fb = $f_b
let fc = $f_c
let fmax = fa
let fmin = fa
if fb > fmax
  let fmax = fb
end
if fc > fmax
  let fmax = fc
end
if fb < fmin
  let fmin = fb
end
if fc < fmin
  let fmin = fc
end
let drift_pct = 100*(fmax - fmin)/fb
echo "f_m40_mhz = $f_a"
echo "f_27_mhz = $f_b"
echo "f_125_mhz = $f_c"
echo "drift_pct = $&drift_pct"
.endc
.end
