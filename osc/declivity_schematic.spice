* declivity_schematic: the top's wiring of declivity.spice with estimated wire loads (plain capacitors)
* on the nets between blocks, for a macro of about 150 x 120 um routed on metal 1 and 2 (about 0.1 fF/um;
* each load is its net's estimated length in um / 10, rounded up). declivity.spice, the reference of
* the layout's LVS, holds no ideal element, so the loads live here; the instance names are the top's,
* so that benches probe the same nets in both.
.subckt declivity_schematic vdd vss vref ibias ramp clk
Xbias  vdd vss ibias nb pb            dcl_bias
Xota   vdd vss vref rtop pb pg        dcl_ota
Xcore  vdd vss pg rtop ramp vh vlt vl dcl_core
Xhi    vdd vss ramp vh nb s_n         dcl_cmp_hi
Xlo    vdd vss ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdd vss s_n r_n ramp vl clk    dcl_latch
Cw_ramp ramp vss 12f
Cw_vl   vl   vss 10f
Cw_vh   vh   vss 6f
Cw_vlt  vlt  vss 6f
Cw_sn   s_n  vss 5f
Cw_rn   r_n  vss 5f
Cw_pg   pg   vss 5f
Cw_rtop rtop vss 5f
Cw_nb   nb   vss 8f
Cw_pb   pb   vss 8f
.ends declivity_schematic
