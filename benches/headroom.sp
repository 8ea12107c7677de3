headroom: least VDS - VDsat of each analog block of declivity's schematic, at the operating points where each is tightest
.include benches/fixture.spice
Xdut vdd 0 vref ibias ramp clk sync rst_n islope locked declivity_schematic

* RAMP HELD FROM VL
* The ramp is held from vl, not from ground: from ground, I_C would leave through the source and vl,
* vlt and vh would sit I_C R3 (about 0.1 V) low, every headroom looking 0.1 V better than it is.
Vhold hold xdut.vl dc 0.8
Rhold hold ramp 10
* r_n held low keeps the reset-dominant latch reset and the switch off, else it sets and drags vl.
Vrn xdut.r_n 0 dc 0
* lifts vl by the bounce budget at point 5
Ilift 0 xdut.vl dc 0
* CODE 32
* With r_n low the latch is reset and clk is high, so rst_n does not load the code register, and an
* .op leaves its flops anywhere (code 0 at tt). The code nets are held at the reset code 32, where
* the capacitor leg is MB1 to MB4, against the logic's outputs.
Vcode0 xdut.code0 0 dc 0
Vcode1 xdut.code1 0 dc 0
Vcode2 xdut.code2 0 dc 0
Vcode3 xdut.code3 0 dc 0
Vcode4 xdut.code4 0 dc 0
Vcode5 xdut.code5 0 dc {vdd}
Vcode6 xdut.code6 0 dc 0
* each .op tags its plot with its point number
Vtag tag 0 dc 0
Rtag tag 0 1k
* holds dcl_slope's divider node at the ramp's copy for points 6 and 7; open (1 Tohm) before them
Vdforce dforce 0 dc 0
Rdforce dforce xdut.xslope.d 1e12
.csparam vhalf={vdd/2}
.control
* no transient op: an .op that fails must void the run
optran 1 1 1 0 0 0
save v(tag) v(ramp) v(vdd) v(xdut.vh) v(xdut.vl) v(xdut.vlt) v(xdut.pg) v(xdut.rtop) v(xdut.xota.fb) v(xdut.xota.vthrd) v(xdut.xhi.y) v(xdut.xlo.o2) v(xdut.xlatch.gsw) i(vhold)
let vm = vhalf
set vm = "$&vm"
* running minima and their devices as variables: a vector would stay behind in its plot
set hb = 10
set ho = 10
set hoo = 10
set hc = 10
set hh = 10
set hl = 10
set lb = none
set lo = none
set loo = none
set lc = none
set lh = none
set ll = none
set servo = 0
set nconv = 0
set bis = 0

* STRING LEVELS AND R3
op
let vh0 = v(xdut.vh) - v(xdut.vl)
let vlt0 = v(xdut.vlt) - v(xdut.vl)
let ir3 = @m.xdut.xcore.xmc1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmc2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmc3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmc4.msky130_fd_pr__pfet_01v8[id] + i(vhold)
let r3 = v(xdut.vl) / ir3
let ilift = 0.15 / r3
let top = vh0 + 0.02
let hi_a = vh0 - 0.03
let hi_b = vh0 + 0.03
let lo_a = vlt0 - 0.04
let lo_b = vlt0 + 0.04
set top = "$&top"
set hi_a = "$&hi_a"
set hi_b = "$&hi_b"
set lo_a = "$&lo_a"
set lo_b = "$&lo_b"
set ilift = "$&ilift"

* POINTS 1 TO 5
set pt = 0
while $pt < 5
  let ptn = $pt + 1
  set pt = "$&ptn"
  if $pt eq 1
    set ptname = top
    alter Vhold dc = $top
  end
  if $pt eq 2
    * bisection on cmp_hi's y: 13 .op halve 60 mV to 7 uV
    set ptname = hi_trip
    set sa = "$hi_a"
    set sb = "$hi_b"
    repeat 13
      let m = ($sa + $sb)/2
      set sm = "$&m"
      alter Vhold dc = $sm
      op
      if v(xdut.xhi.y) > $vm
        set sb = "$sm"
      else
        set sa = "$sm"
      end
    end
    let vtr = ($sa + $sb)/2
    if vtr - $hi_a < 1e-3 | $hi_b - vtr < 1e-3
      echo "ERROR: cmp_hi's trip is not inside vh +- 30 mV"
      quit 1
    end
    let trip_hi_mv = 1000*(vtr - (v(xdut.vh) - v(xdut.vl)))
    set trip_hi_mv = "$&trip_hi_mv"
    set vtr = "$&vtr"
    alter Vhold dc = $vtr
  end
  if $pt eq 3
    set ptname = lo_trip
    set bis = 1
  end
  if $pt eq 4
    set ptname = lo_vl015
    alter Vhold dc = 0.15
  end
  if $pt eq 5
    set ptname = lo_bounce
    alter Ilift dc = $ilift
    set bis = 1
    * the mirror bank here goes to its own figure
    set hc_main = "$hc"
    set lc_main = "$lc"
    set hc = 10
  end
  if $bis eq 1
    * bisection on cmp_lo's o2: 13 .op halve 80 mV to 10 uV
    set bis = 0
    set sa = "$lo_a"
    set sb = "$lo_b"
    repeat 13
      let m = ($sa + $sb)/2
      set sm = "$&m"
      alter Vhold dc = $sm
      op
      if v(xdut.xlo.o2) > $vm
        set sa = "$sm"
      else
        set sb = "$sm"
      end
    end
    let vtr = ($sa + $sb)/2
    if vtr - $lo_a < 1e-3 | $lo_b - vtr < 1e-3
      echo "ERROR: cmp_lo's trip is not inside vlt +- 40 mV (point $pt)"
      quit 1
    end
    let trip_lo_mv = 1000*(vtr - (v(xdut.vlt) - v(xdut.vl)))
    if $pt eq 3
      set trip_lo_mv = "$&trip_lo_mv"
    else
      set trip_lo_b_mv = "$&trip_lo_mv"
    end
    set vtr = "$&vtr"
    alter Vhold dc = $vtr
  end
  alter Vtag dc = $pt
  op

  * CONVERGENCE AND KIRCHHOFF AT THE RAMP
  let icap = @m.xdut.xcore.xmb1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmb2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmb3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xmb4.msky130_fd_pr__pfet_01v8[id]
  let kcl = abs(i(vhold) - icap)
  if abs(v(tag) - $pt) > 0.01
    echo "ERROR: point $pt ($ptname): the plot read is not this point's .op"
    quit 1
  end
  if kcl > 0.02*icap + 1n
    echo "ERROR: point $pt ($ptname): the held ramp current is not the capacitor leg's"
    quit 1
  end
  let nc = $nconv + 1
  set nconv = "$&nc"
  let vramp = v(ramp) - v(xdut.vl)
  let se = 1000*abs(v(xdut.xota.fb) - v(xdut.xota.vthrd))
  if se > $servo
    set servo = "$&se"
  end
  echo "point $pt ($ptname) converged: ramp - vl $&vramp V, vl $&v(xdut.vl) V, switch gate $&v(xdut.xlatch.gsw) V"
  if $pt eq 1
    let pg_v = v(xdut.pg)
    let fb_v = v(xdut.xota.fb)
    let rtop_v = v(xdut.rtop)
    let vh_v = v(xdut.vh)
    let vl_v = v(xdut.vl)
    let vlt_v = v(xdut.vlt)
    set pg_v = "$&pg_v"
    set fb_v = "$&fb_v"
    set rtop_v = "$&rtop_v"
    set vh_v = "$&vh_v"
    set vl_v = "$&vl_v"
    set vlt_v = "$&vlt_v"
  end
  if $pt eq 5
    let lift = v(xdut.vl) - $vl_v
    set lift = "$&lift"
  end

  * DCL_BIAS, ALL POINTS
  let vds = @m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hb
    set hb = "$&h"
    set lb = "xbias.xmn0@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hb
    set hb = "$&h"
    set lb = "xbias.xmn1@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hb
    set hb = "$&h"
    set lb = "xbias.xmp0@$ptname (VDS $&vds, VDsat $&vdsat)"
  end

  * DCL_OTA, ALL POINTS
  * the output side also goes into its own figure
  let vds = @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmt@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xota.xmp1a.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmp1a@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xota.xmp1b.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmp1b.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmp1b@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xota.xmn1.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmn1@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xota.xmp2a.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmp2a@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  if h < $hoo
    set hoo = "$&h"
    set loo = "xota.xmp2a@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xota.xmp2b.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmp2b.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmp2b@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  if h < $hoo
    set hoo = "$&h"
    set loo = "xota.xmp2b@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xota.xmn2.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xota.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $ho
    set ho = "$&h"
    set lo = "xota.xmn2@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  if h < $hoo
    set hoo = "$&h"
    set loo = "xota.xmn2@$ptname (VDS $&vds, VDsat $&vdsat)"
  end

  * DCL_CORE, ALL POINTS
  let vds = @m.xdut.xcore.xma1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xma1.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xma1@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xma2.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xma2.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xma2@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xma3.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xma3.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xma3@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xma4.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xma4.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xma4@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmb1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmb1.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmb1@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmb2.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmb2.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmb2@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmb3.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmb3.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmb3@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmb4.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmb4.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmb4@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmc1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmc1.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmc1@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmc2.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmc2.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmc2@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmc3.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmc3.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmc3@$ptname (VDS $&vds, VDsat $&vdsat)"
  end
  let vds = @m.xdut.xcore.xmc4.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xmc4.msky130_fd_pr__pfet_01v8[vdsat]
  let h = vds - vdsat
  if h < $hc
    set hc = "$&h"
    set lc = "xcore.xmc4@$ptname (VDS $&vds, VDsat $&vdsat)"
  end

  * DCL_CMP_HI, POINTS 1 AND 2
  * point 1 is past the trip and goes into its own figure
  if $pt eq 2
    set hh_top = "$hh"
    set lh_top = "$lh"
    set hh = 10
  end
  if $pt < 3
    let vds = @m.xdut.xhi.xmt.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xhi.xmt.msky130_fd_pr__nfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hh
      set hh = "$&h"
      set lh = "xhi.xmt@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xhi.xmn1.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xhi.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hh
      set hh = "$&h"
      set lh = "xhi.xmn1@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xhi.xmn2.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xhi.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hh
      set hh = "$&h"
      set lh = "xhi.xmn2@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xhi.xmp3.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xhi.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hh
      set hh = "$&h"
      set lh = "xhi.xmp3@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xhi.xmp4.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xhi.xmp4.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hh
      set hh = "$&h"
      set lh = "xhi.xmp4@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xhi.xmn6.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xhi.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hh
      set hh = "$&h"
      set lh = "xhi.xmn6@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
  end

  * DCL_CMP_LO, POINTS 3 TO 5
  if $pt > 2
    let vds = @m.xdut.xlo.xmt1.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmt1@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmt2.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmt2@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmt3.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmt3.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmt3@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmt4.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmt4.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmt4@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmp1.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmp1@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmp2@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmn1.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmn1@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xmn2.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xmn2@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xms1.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xms1.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xms1@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xms2.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xms2.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xms2@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xms3.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xms3.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xms3@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
    let vds = @m.xdut.xlo.xms4.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xlo.xms4.msky130_fd_pr__pfet_01v8[vdsat]
    let h = vds - vdsat
    if h < $hl
      set hl = "$&h"
      set ll = "xlo.xms4@$ptname (VDS $&vds, VDsat $&vdsat)"
    end
  end
end

* DCL_SLOPE, POINTS 6 AND 7
* The divider's node d floats in an .op, so it is held at the ramp's copy: its ratio comes from an
* .ac of the macro at 10 MHz, with the ramp driven through Vhold. Point 6 is the ramp at its valley
* (d at 0, the amplifier's input at its lowest), point 7 the ramp at its top (islope at its peak).
* islope goes into 1.0 V through 2 ohm at both, the top of its compliance.
save v(xdut.xslope.d) v(xdut.xslope.g) i(vslope)
alter Ilift dc = 0
alter vhold dc = 0
alter @vhold[acmag] = 1
ac lin 1 10meg 10meg
let kdiv = mag(v(xdut.xslope.d))/mag(v(ramp))
set kdiv = "$&kdiv"
alter @vhold[acmag] = 0
if $kdiv < 0.05 | $kdiv > 0.5
  echo "ERROR: dcl_slope's divider ratio $kdiv is outside 0.05 to 0.5"
  quit 1
end
let dtop = $kdiv*$top
set dtop = "$&dtop"
alter rsense = 2
alter vsense dc = 1.0
alter rdforce = 1
set hs = 10
set ls = none
* the parameter is appended after substitution: $dev[vds] would index the variable
set pvds = "[vds]"
set pvdsat = "[vdsat]"
foreach sp 6 7
  if $sp eq 6
    set ptname = slope_valley
    alter vhold dc = 0
    alter vdforce dc = 0
  else
    set ptname = slope_top
    alter vhold dc = $top
    alter vdforce dc = $dtop
  end
  alter Vtag dc = $sp
  op
  if abs(v(tag) - $sp) > 0.01
    echo "ERROR: point $sp ($ptname): the plot read is not this point's .op"
    quit 1
  end
  let isl = 1e6*i(vslope)
  echo "point $sp ($ptname) converged: d $&v(xdut.xslope.d) V, g $&v(xdut.xslope.g) V, islope $&isl uA into 1.0 V"
  if $sp eq 7
    set slope_top_ua = "$&isl"
    let gt = v(xdut.xslope.g)
    set slope_g_top = "$&gt"
  end
  * tail, pair, mirrors, output copies and the precharge replica
  foreach dev @m.xdut.xslope.xmt1.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmt2.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmp1.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmp2.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmp3.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmp4.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmm1.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmm2.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmb1.msky130_fd_pr__pfet_01v8 @m.xdut.xslope.xmr.msky130_fd_pr__pfet_01v8
    let vds = $dev$pvds
    let vdsat = $dev$pvdsat
    let h = vds - vdsat
    if h < $hs
      set hs = "$&h"
      set ls = "$dev at $ptname (VDS $&vds, VDsat $&vdsat)"
    end
  end
  foreach dev @m.xdut.xslope.xmn1.msky130_fd_pr__nfet_01v8 @m.xdut.xslope.xmn2.msky130_fd_pr__nfet_01v8 @m.xdut.xslope.xmn3.msky130_fd_pr__nfet_01v8 @m.xdut.xslope.xmn4.msky130_fd_pr__nfet_01v8 @m.xdut.xslope.xmb2.msky130_fd_pr__nfet_01v8 @m.xdut.xslope.xmb3.msky130_fd_pr__nfet_01v8
    let vds = $dev$pvds
    let vdsat = $dev$pvdsat
    let h = vds - vdsat
    if h < $hs
      set hs = "$&h"
      set ls = "$dev at $ptname (VDS $&vds, VDsat $&vdsat)"
    end
  end
end

* FIGURES
* the mirror bank at point 5 has its own figure
set hcb = "$hc"
set lcb = "$lc"
set hc = "$hc_main"
set lc = "$lc_main"

echo "headroom_bias_v = $hb"
echo "headroom_ota_v = $ho"
echo "headroom_ota_out_v = $hoo"
echo "headroom_core_v = $hc"
echo "headroom_cmp_hi_v = $hh"
echo "headroom_cmp_lo_v = $hl"
echo "headroom_cmp_hi_top_v = $hh_top"
echo "headroom_core_bounce_v = $hcb"
echo "pg_v = $pg_v"
echo "fb_v = $fb_v"
echo "rtop_v = $rtop_v"
echo "vh_v = $vh_v"
echo "vl_v = $vl_v"
echo "vlt_v = $vlt_v"
echo "trip_hi_mv = $trip_hi_mv"
echo "trip_lo_mv = $trip_lo_mv"
echo "trip_lo_bounce_mv = $trip_lo_b_mv"
echo "vl_lift_v = $lift"
echo "servo_err_max_mv = $servo"
echo "ops_converged = $nconv"
echo "limiting device of headroom_bias_v: $lb"
echo "limiting device of headroom_ota_v: $lo"
echo "limiting device of headroom_ota_out_v: $loo"
echo "limiting device of headroom_core_v: $lc"
echo "limiting device of headroom_cmp_hi_v: $lh"
echo "limiting device of headroom_cmp_lo_v: $ll"
echo "limiting device of headroom_cmp_hi_top_v: $lh_top"
echo "limiting device of headroom_core_bounce_v: $lcb"
echo "headroom_slope_v = $hs"
echo "slope_divider_ratio = $kdiv"
echo "slope_d_top_v = $dtop"
echo "slope_g_top_v = $slope_g_top"
echo "slope_top_1v_ua = $slope_top_ua"
echo "limiting device of headroom_slope_v: $ls"
quit 0
.endc
.end
