.subckt declivity_schematic vdd vss vref ibias ramp clk
Xbias  vdd vss ibias nb pb            dcl_bias
Xota   vdd vss vref rtop pb pg        dcl_ota
Xcore  vdd vss pg rtop ramp vh vlt vl dcl_core
Xhi    vdd vss ramp vh nb s_n         dcl_cmp_hi
Xlo    vdd vss ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdd vss s_n r_n ramp vl clk    dcl_latch

* WIRE LOADS
* Extracted from the drawn macro at tt, C only, rounded. Loads to vdd are lumped to vss, but for pg,
* whose load to vdd is part of the reference loop.
* timing capacitor top plate, switch wiring
Cw_ramp_vl ramp vl 122f
Cw_ramp    ramp vss 28f
Cw_ramp_vh ramp vh 6f
* bypass capacitor top plate
Cw_vl   vl   vss 450f
* nets between blocks
Cw_vh   vh   vss 11f
Cw_vlt  vlt  vss 15f
Cw_sn   s_n  vss 12f
Cw_rn   r_n  vss 15f
Cw_rn_sn r_n s_n 5f
Cw_pg   pg   vdd 34f
Cw_pg_vss pg vss 14f
Cw_rtop rtop vss 16f
Cw_nb   nb   vss 21f
Cw_pb   pb   vss 43f
.ends declivity_schematic
