osc_leaves: the top's schematic over the six leaves, the configured one extracted, three whole periods measured
* Each drawn leaf's own configuration uses this deck and lists that leaf alone: signoff drops the
* deck's copy of the listed leaf and puts in its extraction, and the other leaves stay on their
* schematics as included here. The top is declivity_schematic, with the estimated wire loads, so the
* listed leaf's own wiring on the top's nets counts twice (for the core about 4% of the period).
* Figures as in osc.
.include benches/fixture.spice
.include osc/dcl_bias.spice
.include osc/dcl_ota.spice
.include osc/dcl_core.spice
.include osc/dcl_cmp_hi.spice
.include osc/dcl_cmp_lo.spice
.include osc/dcl_latch.spice
.include osc/declivity_schematic.spice
Xdut vdd 0 vref ibias ramp clk declivity_schematic
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
Bvl vl_probe 0 V=v(xdut.vl)
.csparam vhalf={vdd/2}
.include benches/osc_measure.inc
.end
