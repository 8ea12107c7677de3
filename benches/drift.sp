drift: frequency of the macro at -40, 27 and 125 C, at typical process and supply
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
.csparam vhalf={vdd/2}
* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
save v(clk)
let vm = vhalf
set vm = "$&vm"

* ONE RUN A TEMPERATURE
foreach tc -40 27 125
  option temp=$tc
  tran 0.1n 1.6u 0 0.5n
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

* SPREAD OVER THE 27 C FREQUENCY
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

* FIGURES
echo "f_m40_mhz = $f_a"
echo "f_27_mhz = $f_b"
echo "f_125_mhz = $f_c"
echo "drift_pct = $&drift_pct"
.endc
.end
