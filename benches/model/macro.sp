model_macro: the macro in its fixture, its period over four whole cycles after settling
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
.csparam vhalf={vdd/2}

* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
save v(clk)
tran 0.1n 2u 0 0.5n
* SLOW MACRO
* fewer than six rising clk edges (under about 3 MHz): run again for 4.4 us
let clk_up = v(clk) gt vhalf
let last = length(clk_up) - 1
let clk_before = clk_up[0,last-1]
let clk_after = clk_up[1,last]
let rises = mean((clk_after - clk_before) gt 0)*length(clk_after)
if rises < 5.5
  tran 0.1n 4.4u 0 0.5n
end

* PERIOD
let vm = vhalf
set vm = "$&vm"
meas tran tr2 when v(clk)=$vm rise=2
meas tran tr6 when v(clk)=$vm rise=6
meas tran tf2 when v(clk)=$vm fall=1 from=$&tr2
let period_ns = 1e9*(tr6 - tr2)/4
let duty_pct = 100*(tf2 - tr2)/(period_ns*1e-9)
echo "period_ns = $&period_ns"
echo "duty_pct = $&duty_pct"
.endc
.end
