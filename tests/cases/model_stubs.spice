* STAND-INS OF THE BLOCKS

.func hi(x, vdd) {0.5 + 0.5*tanh(50*(x - vdd/2))}

.subckt dcl_bias vdd vss ibias nb pb
Rnb nb vss 1meg
Rpb pb vss 1meg
.ends dcl_bias

.subckt dcl_ota vdd vss vref rtop pb pg
Rpg pg vss 1meg
Rrtop rtop vss 1meg
.ends dcl_ota

.subckt dcl_core vdd vss pg rtop ramp vh vn vlt vl code0 code1 code2 code3 code4 code5 code6
Ic vdd ramp 100u
C1 ramp vl 30p
Vvl vl0 vss 0.2
Rvl vl0 vl 0.01
Vvh vh vss 1.0
Vvn vn vss 0.85
Vvlt vlt vss 0.27
.ends dcl_core

* out low while inp > inn, TD after the input crosses
.subckt dcl_cmp_hi vdd vss inp inn nb out td=7n
Bdec a vss V=v(vdd)*(0.5 - 0.5*tanh(200*(v(inp) - v(inn))))
Rsrc a a1 50
T1 a1 vss b vss Z0=50 TD={td}
Rterm b vss 50
Bout out vss V=v(vdd)*(0.5 + 0.5*tanh(50*(v(b) - v(vdd)/4)))
.ends dcl_cmp_hi

* out low while inp < inn
.subckt dcl_cmp_lo vdd vss inp inn pb out td=4n
Bdec a vss V=v(vdd)*(0.5 + 0.5*tanh(200*(v(inp) - v(inn))))
Rsrc a a1 50
T1 a1 vss b vss Z0=50 TD={td}
Rterm b vss 50
Bout out vss V=v(vdd)*(0.5 + 0.5*tanh(50*(v(b) - v(vdd)/4)))
.ends dcl_cmp_lo

* reset-dominant: q follows r_n * (not s_n or q); sreq and armed idle
.subckt dcl_latch vdd vss s_n sreq r_n pb ramp vl clk armed
Rarmed armed vss 1meg
Bnext qd vss V=v(vdd)*hi(v(r_n), v(vdd))*(1 - hi(v(s_n), v(vdd))*(1 - hi(v(q), v(vdd))))
Rq qd q 1k
Cq q vss 1p
Bsw ramp vl I=(v(ramp) - v(vl))*hi(v(q), v(vdd))/10
Bclk cd vss V=v(vdd)*(1 - hi(v(q), v(vdd)))
Rclk cd clk 1k
Cclk clk vss 0.5p
.ends dcl_latch


.subckt dcl_slope vdd vss ramp clk pb islope
Rout islope vss 1meg
.ends dcl_slope

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Bout Y VGND V=v(VPWR)*(1 - hi(v(A), v(VPWR)))
.ends sky130_fd_sc_hd__inv_1
