sync_abuse: sync held high, at 1 MHz, at 10 MHz, a 20 ns glitch mid-ramp, then idle
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
* time as a node, for the pauses
Vtimer tnow 0 pwl(0 0 1 1)
.csparam vddc={vdd}
* KLU and a 0.5 ns step limit: the logic's cells are most of the netlist. trtol 1, not 7: at 7 a
* step across a clk edge flipped every flop of the logic at once (design note 18).
.options klu trtol=1
.control
save v(clk) v(sync) v(tnow)
let vm = vddc/2
set vm = "$&vm"
set vs = "$&vddc"

* PHASES
* start of each phase (s); the train changes at a pause 20 ns before it
let t_high = 1.2e-6
let t_1mhz = 2.4e-6
let t_10mhz = 6.4e-6
let t_glitch = 8.6e-6
let t_end = 13.4e-6
set t_end = "$&t_end"

* HELD HIGH
alter @vtrain[pulse] = [ 0 $vs $&t_high 2e-9 2e-9 1 2 ]
let tp = t_1mhz - 220e-9
set tp = "$&tp"
stop when v(tnow) > $tp
tran 0.1n $t_end 0 0.5n

* FREE-RUNNING PERIOD BEFORE ANY SYNC
let tr1 = -1
let tr2 = -1
let k = 1
while k < 20
  let tr = -1
  meas tran tr when v(clk)=$vm rise=$&k
  if (tr lt 0) or (tr gt t_high)
    break
  end
  let tr1 = tr2
  let tr2 = tr
  let k = k + 1
end
if tr1 lt 0
  echo "sync_abuse: fewer than two clk periods before sync"
  quit 1
end
let p_free = tr2 - tr1

* FALL, THEN 1 MHZ
let tf_at = t_1mhz - 200e-9
alter @vtrain[pulse] = [ $vs 0 $&tf_at 2e-9 2e-9 1 2 ]
let tp = t_1mhz - 20e-9
set tp = "$&tp"
delete all
stop when v(tnow) > $tp
resume
alter @vtrain[pulse] = [ 0 $vs $&t_1mhz 2e-9 2e-9 498e-9 1e-6 ]
let tp = t_10mhz - 20e-9
set tp = "$&tp"
delete all
stop when v(tnow) > $tp
resume

* 10 MHZ
alter @vtrain[pulse] = [ 0 $vs $&t_10mhz 2e-9 2e-9 48e-9 100e-9 ]
let tp = t_glitch - 20e-9
set tp = "$&tp"
delete all
stop when v(tnow) > $tp
resume

* IDLE, A GLITCH MID-RAMP, IDLE
* After 1.2 us of idle the macro runs at the reset code again; the glitch, 20 ns high, comes half a
* free-running period after a rising clk edge two periods on.
alter @vtrain[pulse] = [ 0 0 0 2e-9 2e-9 1e-9 1 ]
let tp = t_glitch + 1.2e-6
set tp = "$&tp"
delete all
stop when v(tnow) > $tp
resume
let t_now = time[length(time)-1]
let tr_last = -1
meas tran tr_last when v(clk)=$vm rise=last
if tr_last lt t_glitch
  echo "sync_abuse: no rising clk edge after the 10 MHz phase"
  quit 1
end
let t_gl = tr_last + 2.5*p_free
alter @vtrain[pulse] = [ 0 $vs $&t_gl 2e-9 2e-9 16e-9 1 ]
delete all
resume
set t_gl = "$&t_gl"

* EVERY PERIOD AND HIGH TIME
* the last edges are found first, so that no measure runs past the end
let tr_end = -1
let tf_end = -1
meas tran tr_end when v(clk)=$vm rise=last
meas tran tf_end when v(clk)=$vm fall=last
let high_min = 1
let per_max = 0
let tr_prev = -1
let k = 1
while k < 600
  let tr = -1
  let tf = -1
  meas tran tr when v(clk)=$vm rise=$&k
  if tr_prev gt 0
    if (tr - tr_prev) gt per_max
      let per_max = tr - tr_prev
    end
  end
  let tr_prev = tr
  if tr lt tf_end
    meas tran tf when v(clk)=$vm fall=1 from=$&tr
    if (tf - tr) lt high_min
      let high_min = tf - tr
    end
  end
  if tr ge tr_end
    break
  end
  let k = k + 1
end
* the gap from the last rising edge to the end counts too, and a dead clock is stuck
let t_stop = time[length(time)-1]
if (t_stop - tr_prev) gt per_max
  let per_max = t_stop - tr_prev
end
let stuck = (t_stop - tr_prev) gt 1e-6

* BACK TO THE RESET CODE
* the two periods before the glitch, and periods four to six after it, against the free-running period
let ret_err = 0
let tb_from = tr_last - 2*p_free - 20e-9
let ta = -1
let tb = -1
meas tran ta when v(clk)=$vm rise=1 from=$&tb_from
meas tran tb when v(clk)=$vm rise=3 from=$&tb_from
if (ta lt 0) or (tb lt 0) or (tb gt t_gl)
  echo "sync_abuse: no two periods between the 10 MHz phase and the glitch"
  quit 1
end
let ret_err = 100*abs((tb - ta)/2 - p_free)/p_free
let tg_from = t_gl - 1e-9
let m = 5
while m le 7
  let ta = -1
  let tb = -1
  meas tran ta when v(clk)=$vm rise=$&m from=$&tg_from
  let mn = m + 1
  meas tran tb when v(clk)=$vm rise=$&mn from=$&tg_from
  if (ta lt 0) or (tb lt 0)
    echo "sync_abuse: fewer than seven periods after the glitch"
    quit 1
  end
  let err = 100*abs((tb - ta) - p_free)/p_free
  if err gt ret_err
    let ret_err = err
  end
  let m = m + 1
end

* FIGURES
let high_min_ns = 1e9*high_min
let per_max_ns = 1e9*per_max
let f_free = 1e-6/p_free
echo "free_freq_mhz = $&f_free"
echo "min_high_ns = $&high_min_ns"
echo "max_period_ns = $&per_max_ns"
echo "stuck = $&stuck"
echo "idle_return_error_pct = $&ret_err"
.endc
.end
