.subckt declivity vdd vss vref ibias ramp clk sync rst_n islope locked
Xbias  vdd vss ibias nb pb            dcl_bias
Xota   vdd vss vref rtop pb pg        dcl_ota
Xcore  vdd vss pg rtop ramp vh vn vlt vl code0 code1 code2 code3 code4 code5 code6 dcl_core
Xhi    vdd vss ramp vh nb s_n         dcl_cmp_hi
Xnear  vdd vss ramp vn nb near_n      dcl_cmp_hi
Xlo    vdd vss ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdd vss s_n sreq r_n pb ramp vl clk armed dcl_latch
Xslope vdd vss ramp clk pb islope     dcl_slope
Xsync  vdd vss clk sync near_n armed s_n rst_n sreq code0 code1 code2 code3 code4 code5 code6 locked dcl_sync
.ends declivity
