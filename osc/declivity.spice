.subckt declivity vdd vss vref ibias ramp clk
Xbias  vdd vss ibias nb pb            dcl_bias
Xota   vdd vss vref rtop pb pg        dcl_ota
Xcore  vdd vss pg rtop ramp vh vlt vl dcl_core
Xhi    vdd vss ramp vh nb s_n         dcl_cmp_hi
Xlo    vdd vss ramp vlt pb r_n        dcl_cmp_lo
Xlatch vdd vss s_n r_n ramp vl clk    dcl_latch
.ends declivity
