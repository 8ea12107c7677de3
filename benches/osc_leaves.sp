osc_leaves: the top's schematic over the leaves as configured (a drawn leaf runs extracted), three whole periods measured
* The drawn cells' own configurations use this deck: it includes the top's schematic, so that the
* leaf that the configuration lists with its layout runs extracted inside the macro. Figures as in osc.
.include benches/fixture.spice
.include osc/declivity.spice
Xdut vdd 0 vref ibias ramp clk declivity
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
Bvl vl_probe 0 V=v(xdut.vl)
.csparam vhalf={vdd/2}
.include benches/osc_measure.inc
.end
