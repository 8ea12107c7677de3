dcl_core DAC bench: capacitor current against code with the ramp held from vl, unit headroom, cmp_near headroom at vn, settling of code steps
* PARAMETERS
.param tstep=50n      $ time between code steps in the transient
.csparam vsupply={vdd}
.csparam tstep={tstep}

* SUPPLIES, REFERENCE AND BIAS
* The core has its own supply Vsup, everything else is on Vaux.
Vsup  vdd  0 {vdd}
Vaux  vdda 0 {vdd}
Vref_src vref_src 0 0.6
Rref  vref_src vref 10k
Ibias vdda ibias 2u
Rbias ibias 0 10meg

* MACRO BLOCKS
Xbias  vdda 0 ibias nb pb            dcl_bias
Xota   vdda 0 vref rtop pb pg        dcl_ota
XDUT   vdd  0 pg rtop ramp vh vn vlt vl code0 code1 code2 code3 code4 code5 code6 dcl_core
Xhi    vdda 0 ramp vh nb s_n         dcl_cmp_hi
Xnear  vdda 0 ramp vn nb near_n      dcl_cmp_hi
Xlo    vdda 0 ramp vlt pb r_n        dcl_cmp_lo
Csn    s_n    0 5f
Cnear  near_n 0 5f
Crn    r_n    0 5f

* TOP WIRE LOADS
* as declivity_schematic
Cw_ramp_vl ramp vl 122f
Cw_ramp    ramp 0 28f
Cw_ramp_vh ramp vh 6f
Cw_vl   vl   0 450f
Cw_vh   vh   0 11f
Cw_vn   vn   0 11f
Cw_vlt  vlt  0 15f
Cw_pg   pg   vdda 34f
Cw_pg_vss pg 0 14f
Cw_rtop rtop 0 16f
Cw_nb   nb   0 21f
Cw_pb   pb   0 43f

* CODE DRIVERS
* one sky130_fd_sc_hd__buf_1 a bit, as the logic's _1 outputs, and 15 fF of wire. The dc values set
* the code of each .op; the transient runs 31, 32, 95, 0, 63, 64, 31, a step every tstep.
Vc0 c0s 0 dc 0 pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+0.1n} 0 {2*tstep} 0 {2*tstep+0.1n} {vdd} {3*tstep} {vdd} {3*tstep+0.1n} 0
+ {4*tstep} 0 {4*tstep+0.1n} {vdd} {5*tstep} {vdd} {5*tstep+0.1n} 0 {6*tstep} 0 {6*tstep+0.1n} {vdd})
Vc1 c1s 0 dc 0 pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+0.1n} 0 {2*tstep} 0 {2*tstep+0.1n} {vdd} {3*tstep} {vdd} {3*tstep+0.1n} 0
+ {4*tstep} 0 {4*tstep+0.1n} {vdd} {5*tstep} {vdd} {5*tstep+0.1n} 0 {6*tstep} 0 {6*tstep+0.1n} {vdd})
Vc2 c2s 0 dc 0 pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+0.1n} 0 {2*tstep} 0 {2*tstep+0.1n} {vdd} {3*tstep} {vdd} {3*tstep+0.1n} 0
+ {4*tstep} 0 {4*tstep+0.1n} {vdd} {5*tstep} {vdd} {5*tstep+0.1n} 0 {6*tstep} 0 {6*tstep+0.1n} {vdd})
Vc3 c3s 0 dc 0 pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+0.1n} 0 {2*tstep} 0 {2*tstep+0.1n} {vdd} {3*tstep} {vdd} {3*tstep+0.1n} 0
+ {4*tstep} 0 {4*tstep+0.1n} {vdd} {5*tstep} {vdd} {5*tstep+0.1n} 0 {6*tstep} 0 {6*tstep+0.1n} {vdd})
Vc4 c4s 0 dc 0 pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+0.1n} 0 {2*tstep} 0 {2*tstep+0.1n} {vdd} {3*tstep} {vdd} {3*tstep+0.1n} 0
+ {4*tstep} 0 {4*tstep+0.1n} {vdd} {5*tstep} {vdd} {5*tstep+0.1n} 0 {6*tstep} 0 {6*tstep+0.1n} {vdd})
Vc5 c5s 0 dc 0 pwl(0 0 {1*tstep} 0 {1*tstep+0.1n} {vdd} {2*tstep} {vdd} {2*tstep+0.1n} 0 {4*tstep} 0 {4*tstep+0.1n} {vdd}
+ {5*tstep} {vdd} {5*tstep+0.1n} 0)
Vc6 c6s 0 dc 0 pwl(0 0 {2*tstep} 0 {2*tstep+0.1n} {vdd} {3*tstep} {vdd} {3*tstep+0.1n} 0 {5*tstep} 0 {5*tstep+0.1n} {vdd}
+ {6*tstep} {vdd} {6*tstep+0.1n} 0)
Xd0 c0s 0 0 vdda vdda code0 sky130_fd_sc_hd__buf_1
Xd1 c1s 0 0 vdda vdda code1 sky130_fd_sc_hd__buf_1
Xd2 c2s 0 0 vdda vdda code2 sky130_fd_sc_hd__buf_1
Xd3 c3s 0 0 vdda vdda code3 sky130_fd_sc_hd__buf_1
Xd4 c4s 0 0 vdda vdda code4 sky130_fd_sc_hd__buf_1
Xd5 c5s 0 0 vdda vdda code5 sky130_fd_sc_hd__buf_1
Xd6 c6s 0 0 vdda vdda code6 sky130_fd_sc_hd__buf_1
Cw_c0 code0 0 15f
Cw_c1 code1 0 15f
Cw_c2 code2 0 15f
Cw_c3 code3 0 15f
Cw_c4 code4 0 15f
Cw_c5 code5 0 15f
Cw_c6 code6 0 15f

* RAMP HOLDER
* From vl through 10 ohm, so that I_C returns into vl and R3 carries I_S + I_C as in the oscillator.
* i(vhold) is I_C. In the transient the ramp is held as the reset switch holds it while the code moves.
Vhold hold vl dc 0.4
Rhold hold ramp 10

.control
* no transient op: an .op that fails must void the run
optran 1 1 1 0 0 0
set fails = 0
let vs = vsupply
set vs = "$&vs"
save all @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb2.msky130_fd_pr__pfet_01v8[id]

* LEVELS AT THE RESET CODE
alter vc5 dc = $vs
op
let swing = v(vh) - v(vl)
let vn_rel = v(vn) - v(vl)
let vl32 = v(vl)
let top = swing + 0.02
set top = "$&top"
set vnrel = "$&vn_rel"
let vn_frac_pct = 100*vn_rel/swing
print swing vn_frac_pct vl32

* CODE SWEEPS
* level 1: the ramp 0.4 V above vl; level 2: at its top, vh + 20 mV
set hmin = 10
set hdev = none
foreach lev 1 2
  if $lev eq 1
    alter vhold dc = 0.4
  else
    alter vhold dc = $top
  end
  set smin = 1
  set smax = -1
  set kmin = -1
  set kmax = -1
  set iprev = 0
  set k = 0
  while $k < 96
    let rem = $k
    foreach b 0 1 2 3 4 5 6
      let bit = rem - 2*floor(rem/2)
      let rem = floor(rem/2)
      let vb = bit*vsupply
      set vb = "$&vb"
      alter vc$b dc = $vb
    end
    op
    let ic = i(vhold)
    set ic = "$&ic"
    if $k eq 0
      set i0 = "$ic"
    end
    if $k eq 32
      set i32 = "$ic"
      let four = 2*(abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8[id]))
      set four = "$&four"
      let vl_k = v(vl)
      set vl32 = "$&vl_k"
    end
    if $k eq 95
      set i95 = "$ic"
      let vl_k = v(vl)
      set vl95 = "$&vl_k"
    end
    if $k > 0
      let st = $ic - $iprev
      if st < $smin
        set smin = "$&st"
        set kmin = "$k"
      end
      if st > $smax
        set smax = "$&st"
        set kmax = "$k"
      end
    end
    set iprev = "$ic"

    * UNIT HEADROOM
    * The whole units and the split's branches. The split's top runs in triode by design and is judged
    * through its branches, whose drains must be past pinch-off.
    if $lev eq 2
      foreach dev xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmb7 xmb8 xmb9 xmf0_1 xmf1_1 xmf1_2 xmf2_1 xmf2_2 xmf2_3 xmf2_4 xmf3_1 xmf3_2 xmf3_3 xmf3_4 xmf3_5 xmf3_6 xmf3_7 xmf3_8
        let h = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
        if h < $hmin
          set hmin = "$&h"
          set hdev = "$dev at code $k"
        end
      end
    end
    let kn = $k + 1
    set k = "$&kn"
  end

  * FIGURES OF THE LEVEL
  let range_lo = $i0/$i32
  let range_hi = $i95/$i32
  let step_min_pct = 100*$smin/$i32
  let step_max_pct = 100*$smax/$i32
  let ic32_ua = 1e6*$i32
  let ic32_four_units_pct = 100*($i32/$four - 1)
  if $lev eq 1
    echo "ramp 0.4 V above vl:"
    print range_lo range_hi ic32_ua
    echo "dac_mid_range_lo = $&range_lo"
    echo "dac_mid_range_hi = $&range_hi"
    echo "dac_mid_step_min_pct = $&step_min_pct"
    echo "dac_mid_step_max_pct = $&step_max_pct"
    echo "smallest and largest step at code $kmin and $kmax"
    echo "dac_mid_ic32_four_units_pct = $&ic32_four_units_pct"
  else
    echo "ramp at vh + 20 mV:"
    print range_lo range_hi ic32_ua
    echo "dac_top_range_lo = $&range_lo"
    echo "dac_top_range_hi = $&range_hi"
    echo "dac_top_step_min_pct = $&step_min_pct"
    echo "dac_top_step_max_pct = $&step_max_pct"
    echo "smallest and largest step at code $kmin and $kmax"
    echo "dac_top_ic32_four_units_pct = $&ic32_four_units_pct"
    echo "vl at code 32 and 95: $vl32 V, $vl95 V"
  end
  * code 0 must give 0.5x within 2%, code 95 at least 1.95x
  if step_min_pct <= 0 or step_max_pct > 2.5 or range_lo > 0.51 or range_hi < 1.95
    let nf = $fails + 1
    set fails = "$&nf"
  end
end
let headroom_min = $hmin
echo "dac_headroom_min_v = $&headroom_min"
echo "least headroom: $hdev"
if headroom_min < 0.1
  let nf = $fails + 1
  set fails = "$&nf"
end

* CMP_NEAR AT VN
* the ramp on vn at code 0, 32 and 95; tail and pair VDS - VDsat
foreach c 0 32 95
  let rem = $c
  foreach b 0 1 2 3 4 5 6
    let bit = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let vb = bit*vsupply
    set vb = "$&vb"
    alter vc$b dc = $vb
  end
  alter vhold dc = $vnrel
  op
  let vr = v(vn) - v(vl)
  alter vhold dc = $&vr
  op
  let ht = @m.xnear.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xnear.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  let hp1 = @m.xnear.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xnear.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let hp2 = @m.xnear.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xnear.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
  let vn_v = v(vn)
  echo "near_code$c: vn $&vn_v V"
  echo "near_tail_headroom_code$c = $&ht"
  if hp2 < hp1
    let hp1 = hp2
  end
  echo "near_pair_headroom_code$c = $&hp1"
end

* SETTLING
* The code moves 31, 32, 95, 0, 63, 64, 31 with the ramp held as the reset switch holds it. Each step
* is timed from its driver's edge to the last moment I_C is more than half an LSB (1/32 unit) from
* its value 1 ns before the next step.
foreach b 0 1 2 3 4
  alter vc$b dc = $vs
end
alter vc5 dc = 0
alter vc6 dc = 0
alter vhold dc = 0.05
save i(vhold) v(code0) v(code5) v(code6) v(xdut.d5) v(xdut.d0)
let tend = 7*tstep
tran 10p $&tend
let lsb = ($i32/64)
let tset_max = 0
let n = 1
while n < 7
  let ta = n*tstep
  let tb = (n + 1)*tstep - 1n
  let tlast = -1
  meas tran ifin find i(vhold) at=$&tb
  let err = abs(i(vhold) - ifin) - lsb/2
  meas tran tlast when err=0 cross=last from=$&ta to=$&tb
  if tlast < 0
    let nf = $fails + 1
    set fails = "$&nf"
  end
  let tset = tlast - ta
  let tset_ns = 1e9*tset
  echo "step $&n settles in $&tset_ns ns"
  if tset > tset_max
    let tset_max = tset
  end
  let n = n + 1
end
let dac_settle_ns = 1e9*tset_max
echo "dac_settle_ns = $&dac_settle_ns"
if dac_settle_ns > 9
  let nf = $fails + 1
  set fails = "$&nf"
end

if $fails > 0
  echo "ERROR: DAC bench missed $fails block targets"
  quit 1
end
quit 0
.endc
.end
