osc_leaves: the top's schematic over the six leaves, the configured one extracted, three whole periods measured
.include benches/fixture.spice
* signoff replaces the configured leaf with its extraction
.include osc/dcl_bias.spice
.include osc/dcl_ota.spice
.include osc/dcl_core.spice
.include osc/dcl_cmp_hi.spice
.include osc/dcl_cmp_lo.spice
.include osc/dcl_latch.spice
.include osc/dcl_slope.spice
.include osc/dcl_sync.spice
.include osc/declivity_schematic.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
* vl for the bounce figure
Bvl vl_probe 0 V=v(xdut.vl)
.csparam vhalf={vdd/2}
.include benches/osc_measure.inc
.end
