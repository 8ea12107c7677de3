.subckt declivity_schematic vdd vss vref ibias ramp clk sync rst_n islope locked
Xbias  vdd vss ibias nb pb            dcl_bias
Xota   vdd vss vref rtop pb pg        dcl_ota
Xcore  vdd vss pg rtop ramp vh vn vlt vl code0 code1 code2 code3 code4 code5 code6 dcl_core
Xhi    vdd vss ramp vh nb s_n         dcl_cmp_hi
Xnear  vdd vss ramp vn nb near_n      dcl_cmp_hi
Xlo    vdd vss ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdd vss s_n sreq r_n pb ramp vl clk armed dcl_latch
Xslope vdd vss ramp clk pb islope     dcl_slope
Xsync  vdd vss clk sync near_n armed s_n rst_n sreq code0 code1 code2 code3 code4 code5 code6 locked dcl_sync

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
* new nets of the second release, estimated from their lengths in the floorplan
Cw_vn    vn     vss 11f
Cw_near  near_n vss 12f
Cw_sreq  sreq   vss 15f
Cw_armed armed  vss 15f
Cw_clk   clk    vss 15f
Cw_code0 code0  vss 15f
Cw_code1 code1  vss 15f
Cw_code2 code2  vss 15f
Cw_code3 code3  vss 15f
Cw_code4 code4  vss 15f
Cw_code5 code5  vss 15f
Cw_code6 code6  vss 15f
Cw_sync  sync   vss 10f
Cw_rst   rst_n  vss 10f
Cw_slope islope vss 10f
Cw_lock  locked vss 10f
.ends declivity_schematic
