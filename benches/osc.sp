osc: the macro in its fixture, run to steady state, three whole periods measured
* Starts from the operating point with only the ramp (at vl) and the latch (reset: switch off,
* clk high) set by .ic; cycle 1 settles, cycles 2 to 4 are measured (clk rising edges 1 to 4).
* Figures (each the worst of the three cycles unless said):
*   freq_mhz       3 / (t_rise4 - t_rise1)
*   max_duty_pct   clk high time over its period (clk high while the ramp charges)
*   clk_low_ns     clk low time (the reset pulse as seen at clk)
*   nonlin_pct     largest deviation of the ramp, between its 10% and 90% points of swing, from
*                  the straight line through them, in % of the ramp's peak-to-peak amplitude
*   idd_ua         the macro's supply current (vsup only), averaged over the three periods
*   ramp_valley_v, ramp_peak_v  the ramp's least and greatest value
*   ramp_dip_mv    how far the ramp falls below its value at clk's rising edge within 40 ns
*                  after it (0 when the ramp rises monotonically from the start of the on-time)
*   vl_bounce_mv   the peak of vl during the reset above its value 5 ns before clk's falling edge
*                  (before the switch closes: clk falls within about 1 ns after it)
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk declivity
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
Bvl vl_probe 0 V=v(xdut.vl)
.csparam vhalf={vdd/2}
.include benches/osc_measure.inc
.end
