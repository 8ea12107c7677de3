* declivity_schematic: the top's wiring of declivity.spice with estimated wire loads (plain capacitors)
* on the nets between blocks. declivity.spice, the reference of the layout's LVS, holds no ideal
* element, so the loads live here; the instance names are the top's, so that benches probe the same
* nets in both. Each load is the extracted wiring capacitance of its net in the drawn macro (signoff's
* extraction of declivity at tt, C only, rounded), leaf wiring included; loads to vdd are lumped to vss
* but for pg, whose load to vdd is part of the reference loop. Wiring inside a leaf that never reaches
* the top (the comparators' inner nodes) is not here, so the schematic runs about 2% faster than the
* extraction.
.subckt declivity_schematic vdd vss vref ibias ramp clk
Xbias  vdd vss ibias nb pb            dcl_bias
Xota   vdd vss vref rtop pb pg        dcl_ota
Xcore  vdd vss pg rtop ramp vh vlt vl dcl_core
Xhi    vdd vss ramp vh nb s_n         dcl_cmp_hi
Xlo    vdd vss ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdd vss s_n r_n ramp vl clk    dcl_latch
* the timing capacitor's top-plate metal over its bottom plates, and the switch's wiring
Cw_ramp_vl ramp vl 122f
Cw_ramp    ramp vss 28f
Cw_ramp_vh ramp vh 6f
* the bypass capacitor's top-plate metal over its bottom plates
Cw_vl   vl   vss 450f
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
