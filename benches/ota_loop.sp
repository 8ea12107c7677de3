ota_loop: the reference loop (OTA, mirror, R1) broken at rtop, Middlebrook double injection
* SUPPLY, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ibias vdd ibias 2u
Rbias ibias 0 10meg

* LOOP BROKEN AT RTOP
* rtop_c is the mirror's reference drain, rtop_o the top of R1: each side keeps its own load.
Xbias vdd 0 ibias nb pb dcl_bias
Xota vdd 0 vref rtop_o pb pg dcl_ota
Xcore vdd 0 pg rtop_c ramp vh vn vlt vl lo lo lo lo lo hi lo dcl_core
* DAC at the reset code 32, from kit inverters
Xtlo vdd 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1
Xthi 0 0 0 vdd vdd hi sky130_fd_sc_hd__inv_1

* ramp leg at mid-ramp
Vmid mid 0 0.6
Rmid mid ramp 1k

* probe: + on the load side, - on the driver side
Vz rtop_o rtop_c dc 0 ac {vinj}
Iz 0 rtop_o dc 0 ac {iinj}
.param vinj=1 iinj=0

.control
* VOLTAGE INJECTION
ac dec 20 100 1g
let tv = -v(rtop_c)/v(rtop_o)

* CURRENT INJECTION
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 100 1g
let ti = i(vz)/(1-i(vz))

* LOOP GAIN, BOTH SIDES LOADED
let tvv = ac1.tv
let tl = (tvv*ti-1)/(tvv+ti+2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
let dcgain = db(tmag[0])
meas ac ugf when tmag=1 fall=1
meas ac phase_ugf find tph when tmag=1 fall=1
let pm = 180 + phase_ugf
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
echo "loop_gain_db = $&dcgain"
.endc
.end
