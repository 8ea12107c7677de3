plot_wave: ramp and clk of the macro over one steady-state period, for the datasheet
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
.ic v(ramp)=0.2 v(xdut.xlatch.q)=0
.csparam vhalf={vdd/2}
* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
save v(ramp) v(clk)
tran 0.1n 1.6u 0 0.5n
let vm = vhalf
set vm = "$&vm"

* LAST WHOLE PERIOD
meas tran tr3 when v(clk)=$vm rise=3
meas tran tr4 when v(clk)=$vm rise=4
let period = tr4 - tr3
let freq_mhz = 1e-6/period
echo "freq_mhz = $&freq_mhz"

* WINDOW OF 1.2 PERIODS
let t_start = tr3 - 0.1*period
let t_stop = tr4 + 0.1*period
let first = mean(time lt t_start)*length(time)
let last = mean(time le t_stop)*length(time) - 1
let time_cut = time[first,last]
let ramp_cut = v(ramp)[first,last]
let clk_cut = v(clk)[first,last]

* WAVE.DAT IN THE RUN FOLDER
set run_plot = $curplot
setplot new
let time = {$run_plot}.time_cut
let ramp = {$run_plot}.ramp_cut
let clk = {$run_plot}.clk_cut
setscale time
set wr_singlescale
set wr_vecnames
wrdata wave.dat ramp clk
.endc
.end
