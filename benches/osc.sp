osc: the macro in its fixture, run to steady state, three whole periods measured
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk declivity
* ramp at vl, latch reset
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
* vl for the bounce figure
Bvl vl_probe 0 V=v(xdut.vl)
.csparam vhalf={vdd/2}
.include benches/osc_measure.inc
.end
