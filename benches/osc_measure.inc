* KLU, trtol 1 and a 0.5 ns step limit: the logic's cells are most of the netlist (design note 22)
.options klu trtol=1
.control
* RUN
* In segments: the run pauses at 0.6 us and every 0.1 us after, and ends at the first pause 40 ns past
* the fourth rising clk edge (the last figure needs 20 ns past it), or at 4.4 us, so a slow macro
* prints its frequency instead of failing a measure.
save v(ramp) v(clk) v(vl_probe) i(vsup)
let t_stop = 4.4e-6
let t_next = 0.6e-6
set t_next = "$&t_next"
stop when time > $t_next
tran 0.1n 4.4u 0 0.5n
let seg = 0
while seg lt 50
  let seg = seg + 1
  let t_end = time[length(time)-1]
  if (t_end ge 0.999*t_stop) or (t_end lt 0.999*$t_next)
    break
  end
  * rising edges so far, counted on the vector so that no measure fails
  let clk_up = v(clk) gt vhalf
  let last = length(clk_up) - 1
  let clk_before = clk_up[0,last-1]
  let clk_after = clk_up[1,last]
  let rises = mean((clk_after - clk_before) gt 0)*length(clk_after)
  if rises gt 3.5
    meas tran tr4_seen when v(clk)=$&vhalf rise=4
    if t_end ge (tr4_seen + 40e-9)
      break
    end
  end
  let t_next = t_end + 0.1e-6
  set t_next = "$&t_next"
  delete all
  if t_next lt t_stop
    stop when time > $t_next
  else
    set t_next = "$&t_stop"
  end
  resume
end
delete all

* PERIOD AND SUPPLY CURRENT
let vm = vhalf
set vm = "$&vm"
meas tran tr1 when v(clk)=$vm rise=1
meas tran tr4 when v(clk)=$vm rise=4
let per = (tr4-tr1)/3
let freq_mhz = 1e-6/per
meas tran iavg avg i(vsup) from=$&tr1 to=$&tr4
let idd_ua = -1e6*iavg

* WORST OF THREE CYCLES
let duty_min = 100
let low_max = 0
let nl_max = 0
let valley = 10
let peak = -10
let dip_max = 0
let bounce_max = 0
let slope_err_max = 0
let k = 1
while k < 4
  let kn = k + 1
  meas tran tra when v(clk)=$vm rise=$&k
  meas tran trb when v(clk)=$vm rise=$&kn
  meas tran tfa when v(clk)=$vm fall=1 from=$&tra
  let duty = 100*(tfa-tra)/(trb-tra)
  let lowt = 1e9*(trb-tfa)
  if duty < duty_min
    let duty_min = duty
  end
  if lowt > low_max
    let low_max = lowt
  end
  * nonlinearity against the 10-90% chord
  meas tran vmin min v(ramp) from=$&tra to=$&trb
  meas tran vmax max v(ramp) from=$&tra to=$&trb
  let amp = vmax - vmin
  let v10 = vmin + 0.1*amp
  let v90 = vmin + 0.9*amp
  meas tran t10 when v(ramp)=$&v10 rise=1 from=$&tra
  meas tran t90 when v(ramp)=$&v90 rise=1 from=$&tra
  let dev = abs(v(ramp) - (v10 + (time - t10)*(v90 - v10)/(t90 - t10)))
  meas tran devmax max dev from=$&t10 to=$&t90
  let nl = 100*devmax/amp
  if nl > nl_max
    let nl_max = nl
  end
  if vmin < valley
    let valley = vmin
  end
  if vmax > peak
    let peak = vmax
  end
  * dip after the rising edge
  let tw = tra + 40e-9
  meas tran vstart find v(ramp) at=$&tra
  meas tran vlow min v(ramp) from=$&tra to=$&tw
  let dip = 1000*(vstart - vlow)
  if dip > dip_max
    let dip_max = dip
  end
  * vl bounce above its level before the reset
  let tb = trb + 20e-9
  let tpre = tfa - 5e-9
  meas tran vlpre find v(vl_probe) at=$&tpre
  meas tran vlpk max v(vl_probe) from=$&tfa to=$&tb
  let bounce = 1000*(vlpk - vlpre)
  if bounce > bounce_max
    let bounce_max = bounce
  end
  * early slope against mid-ramp
  let per_k = trb - tra
  let te1 = tra + 0.04*per_k
  let te2 = tra + 0.06*per_k
  let tm1 = tra + 0.4*per_k
  let tm2 = tra + 0.6*per_k
  meas tran ve1 find v(ramp) at=$&te1
  meas tran ve2 find v(ramp) at=$&te2
  meas tran vm1 find v(ramp) at=$&tm1
  meas tran vm2 find v(ramp) at=$&tm2
  let slope_err = 100*abs(((ve2 - ve1)/(te2 - te1))/((vm2 - vm1)/(tm2 - tm1)) - 1)
  if slope_err > slope_err_max
    let slope_err_max = slope_err
  end
  let k = k + 1
end

* FIGURES
echo "freq_mhz = $&freq_mhz"
echo "max_duty_pct = $&duty_min"
echo "clk_low_ns = $&low_max"
echo "nonlin_pct = $&nl_max"
echo "idd_ua = $&idd_ua"
echo "ramp_valley_v = $&valley"
echo "ramp_peak_v = $&peak"
echo "ramp_dip_mv = $&dip_max"
echo "vl_bounce_mv = $&bounce_max"
echo "ramp_slope_err_pct = $&slope_err_max"
.endc
