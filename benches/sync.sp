sync: after a reset the macro free-runs, then sync at fsync until locked and 8 cycles more, then sync held low
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic
* Ramp at vl, latch set: clk starts low, and with rst_n low the logic holds the code at 32 in the
* operating point, so the first ramp already runs at the reset code.
.ic v(ramp)=0.2 v(xdut.xlatch.q)={vdd}
* time as a node, for the pauses
Vtimer tnow 0 pwl(0 0 1 1)
.param fsync=4e6
.csparam vddc={vdd}
.csparam fsyncc={fsync}
* KLU and a 0.5 ns step limit: the logic's cells are most of the netlist. trtol 1, not 7: at 7 a
* step across a clk edge flipped every flop of the logic at once (design note 18).
.options klu trtol=1
.control
save v(clk) v(ramp) v(sync) v(locked) v(tnow)
let vm = vddc/2
set vm = "$&vm"
let tsync = 1/fsyncc

* SYNC TRAIN
* Sync starts at 1.2 us, at least three free-running periods after the reset at every corner, and
* runs for at most 64 cycles before it must have locked.
let t0 = 1.2e-6
let pw = tsync/2 - 2e-9
let t_giveup = t0 + 64.5*tsync
let t_max = t0 + 80*tsync
set t_giveup = "$&t_giveup"
alter @vtrain[pulse] = [ 0 $&vddc $&t0 2e-9 2e-9 $&pw $&tsync ]

* RUN TO LOCK
stop when v(locked) > $vm
stop when v(tnow) > $t_giveup
tran 0.1n $&t_max 0 0.5n
let t_lock = time[length(time)-1]
if (t_lock ge t_giveup) or (t_lock le t0)
  echo "sync: locked did not rise within 64 sync cycles (run ended at $&t_lock)"
  echo "lock_cycles = 99"
  quit 1
end
let k_lock = floor((t_lock - t0)/tsync) + 1

* EIGHT MORE CYCLES, THEN SYNC HELD LOW
* Venable drops in the low phase of the last cycle's train, so sync makes no edge of its own.
let t_off = t0 + (k_lock + 7.75)*tsync
let t_end = t_off + 4.8*tsync
set t_off = "$&t_off"
set t_end = "$&t_end"
delete all
stop when v(tnow) > $t_off
resume
alter venable dc = 0
delete all
stop when v(tnow) > $t_end
resume

* FREE-RUNNING AMPLITUDE
* between the last two rising clk edges before sync starts
let n_pre = 0
let tr_a = -1
let tr_b = -1
let k = 1
while k < 20
  let tr = -1
  meas tran tr when v(clk)=$vm rise=$&k
  if (tr lt 0) or (tr gt t0)
    break
  end
  let tr_a = tr_b
  let tr_b = tr
  let k = k + 1
end
if tr_a lt 0
  echo "sync: fewer than two clk periods before sync"
  quit 1
end
meas tran fr_min min v(ramp) from=$&tr_a to=$&tr_b
meas tran fr_max max v(ramp) from=$&tr_a to=$&tr_b
let amp_free = fr_max - fr_min
let f_free = 1e-6/(tr_b - tr_a)

* LOCKED CYCLES
* sync edges k_lock + 1 to k_lock + 8, each ending a ramp
let delay_max = 0
let nslip = 0
let duty_min = 100
let amp_lo = 1000
let amp_hi = 0
let j = 1
while j le 8
  let ts_nom = t0 + (k_lock + j - 1)*tsync
  let ts_from = ts_nom - 5e-9
  let ts = -1
  let tf = -1
  let tf_prev = -1
  let tr_prev = -1
  meas tran ts when v(sync)=$vm rise=1 from=$&ts_from
  meas tran tf when v(clk)=$vm fall=1 from=$&ts
  let tp_from = ts_nom - tsync - 5e-9
  meas tran tf_prev when v(clk)=$vm fall=1 from=$&tp_from
  meas tran tr_prev when v(clk)=$vm rise=1 from=$&tf_prev
  if (ts lt 0) or (tf lt 0) or (tf_prev lt 0) or (tr_prev lt 0)
    echo "sync: an edge of locked cycle $&j is missing"
    quit 1
  end
  let delay = 1e9*(tf - ts)
  if delay gt delay_max
    let delay_max = delay
  end
  let per = tf - tf_prev
  if abs(per - tsync) gt 1e-9
    let nslip = nslip + 1
  end
  let duty = 100*(tf - tr_prev)/per
  if duty lt duty_min
    let duty_min = duty
  end
  meas tran lk_min min v(ramp) from=$&tf_prev to=$&tf
  meas tran lk_max max v(ramp) from=$&tf_prev to=$&tf
  let amp = 100*(lk_max - lk_min)/amp_free
  if amp lt amp_lo
    let amp_lo = amp
  end
  if amp gt amp_hi
    let amp_hi = amp
  end
  let j = j + 1
end

* HOLDOVER
* the first period after the ramp that the last sync edge ended
let tf_a = -1
let tf_b = -1
let th_from = t0 + (k_lock + 7)*tsync - 5e-9
meas tran tf_a when v(clk)=$vm fall=1 from=$&th_from
meas tran tf_b when v(clk)=$vm fall=2 from=$&th_from
if (tf_a lt 0) or (tf_b lt 0)
  echo "sync: no whole period after sync stopped"
  quit 1
end
let holdover = (tf_b - tf_a)/tsync

* SHORTEST CLK HIGH TIME
* every rising clk edge of the run with a falling one after it; the last edges are found first, so
* that no measure runs past the end
let tr_last = -1
let tf_last = -1
meas tran tr_last when v(clk)=$vm rise=last
meas tran tf_last when v(clk)=$vm fall=last
let high_min = 1
let k = 1
while k < 400
  let tr = -1
  let tf = -1
  meas tran tr when v(clk)=$vm rise=$&k
  if tr ge tf_last
    break
  end
  meas tran tf when v(clk)=$vm fall=1 from=$&tr
  if (tf - tr) lt high_min
    let high_min = tf - tr
  end
  if tr ge tr_last
    break
  end
  let k = k + 1
end
let high_min_ns = 1e9*high_min

* FIGURES
echo "free_freq_mhz = $&f_free"
echo "lock_cycles = $&k_lock"
echo "sync_delay_ns = $&delay_max"
echo "lock_amplitude_pct = $&amp_lo"
echo "lock_amplitude_pct = $&amp_hi"
echo "slips = $&nslip"
echo "min_high_ns = $&high_min_ns"
echo "holdover_ratio = $&holdover"
echo "lock_duty_pct = $&duty_min"
.endc
.end
