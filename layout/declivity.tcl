source [file join [file dirname [info script]] lib.tcl]
# the leaves from their GDS; their .mag files only for the port labels
foreach leaf {dcl_bias dcl_ota dcl_core dcl_cmp_hi dcl_cmp_lo dcl_latch} {
    gds read ../$leaf.gds
    addpath ../$leaf
}
load declivity

# centre of a leaf's port
proc pc {inst name} {
    lassign [dl::pinbox $inst $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a metal2 stub from a leaf's metal2 port sideways to x, where the route arrives
proc stub2 {inst name x} {
    lassign [pc $inst $name] px py
    dl::wire metal2 0.32 $x $py $px $py
    return $py
}

# FLOORPLAN
dl::leaf xota dcl_ota 0 39.0
dl::leaf xcore dcl_core 84.0 0
dl::leaf xlatch dcl_latch 226.0 33.0
dl::leaf xbias dcl_bias 131.0 93.5
dl::leaf xhi dcl_cmp_hi 162.0 93.5
dl::leaf xlo dcl_cmp_lo 162.0 120.0

# RINGS
# vss outside, vdd inside; metal3 along x, metal4 along y
set xl -4.5
set xr 270.0
set yb -4.5
set yt 148.0
set wr 0.8
dl::wire metal3 $wr $xl $yb $xr $yb
dl::wire metal3 $wr $xl $yt $xr $yt
dl::wire metal4 $wr $xl $yb $xl $yt
dl::wire metal4 $wr $xr $yb $xr $yt
foreach {x y} [list $xl $yb $xr $yb $xl $yt $xr $yt] { dl::via via3 $x $y }
set xlv [expr {$xl + 1.5}]
set xrv [expr {$xr - 1.5}]
set ybv [expr {$yb + 1.5}]
set ytv [expr {$yt - 1.5}]
dl::wire metal3 $wr $xlv $ybv $xrv $ybv
dl::wire metal3 $wr $xlv $ytv $xrv $ytv
dl::wire metal4 $wr $xlv $ybv $xlv $ytv
dl::wire metal4 $wr $xrv $ybv $xrv $ytv
foreach {x y} [list $xlv $ybv $xrv $ybv $xlv $ytv $xrv $ytv] { dl::via via3 $x $y }

# REFERENCE LOOP
# rtop on metal3
lassign [pc xota rtop] x y
set xrt 81.0
dl::stack m2 m3 $x $y
dl::wire metal3 0.5 $x $y $x 88.6 $xrt 88.6
lassign [pc xcore rtop] cx cy
dl::wire metal3 0.5 $xrt 88.6 $xrt $cy $cx $cy
dl::stack m2 m3 $cx $cy

# pg on metal4
lassign [pc xota pg] x y
lassign [pc xcore pg] cx cy
dl::stack m2 m4 $x $y
dl::wire metal4 0.5 $x $y $x 89.6 $cx 89.6 $cx $cy
dl::stack m2 m4 $cx $cy

# RAMP AND THRESHOLDS
# ramp: a metal4 column beside the comparators to each input and the top edge
lassign [lrange [dl::pinbox xcore ramp metal3] 1 end] a b c d
set x0 [expr {($a + $c) / 2.0}]
set y0 [expr {($b + $d) / 2.0}]
set xramp $x0
set ytop [expr {$yt + 2.5}]
dl::stack m3 m4 $x0 [expr {$y0 + 0.8}]
dl::wire metal3 0.5 $x0 $y0 $x0 [expr {$y0 + 0.8}]
dl::wire metal4 0.6 $x0 [expr {$y0 + 0.8}] $x0 $ytop
foreach inst {xhi xlo} {
    lassign [pc $inst inp] px py
    dl::stack m2 m4 $xramp $py
    stub2 $inst inp $xramp
}
dl::stack m3 m4 $xramp [expr {$ytop - 0.4}]
dl::pin ramp metal3 [expr {$xramp - 0.3}] [expr {$ytop - 0.8}] [expr {$xramp + 0.3}] $ytop

# vh on metal2
lassign [pc xcore vh] x y
lassign [pc xhi inn] px py
dl::wire metal2 0.32 $x $y $x $py $px $py

# vlt on metal3, between the comparators
lassign [pc xcore vlt] x y
lassign [pc xlo inn] px py
set ygap [expr {([lindex [dl::term xhi bbox] 3] + [lindex [dl::term xlo bbox] 1]) / 2.0}]
set xvlt [expr {$xramp + 1.4}]
dl::stack m2 m3 $x $y
dl::wire metal3 0.5 $x $y $x $ygap $xvlt $ygap $xvlt $py
dl::stack m2 m3 $xvlt $py
stub2 xlo inn $xvlt

# BIAS
# nb round under the bias, on metal3
lassign [pc xbias nb] x y
set xnb [expr {$x - 1.4}]
set ynb 92.5
dl::wire metal2 0.32 $x $y $xnb $y $xnb $ynb
dl::stack m2 m3 $xnb $ynb
lassign [pc xhi nb] px py
set xnb2 [expr {$xramp + 1.75}]
dl::wire metal3 0.5 $xnb $ynb $xnb2 $ynb
dl::stack m2 m3 $xnb2 $ynb
dl::wire metal2 0.32 $xnb2 $ynb $xnb2 $py
stub2 xhi nb $xnb2

# pb to cmp_lo, and over the row to the OTA
lassign [pc xbias pb] x y
set xpb [expr {$xramp - 2.2}]
lassign [pc xlo pb] px py
dl::wire metal2 0.32 $x $y $xpb $y $xpb $py
stub2 xlo pb $xpb
set ypb 91.3
set xpbl [expr {$xlv + 1.5}]
dl::stack m2 m4 $xpb $y
lassign [pc xota pb] ox oy
dl::wire metal4 0.5 $xpb $y $xpb $ypb $xpbl $ypb $xpbl $oy
dl::stack m2 m4 $xpbl $oy
stub2 xota pb $xpbl

# LATCH
# s_n and r_n round the latch on metal4
set yunder {31.5 30.3}
foreach {inst pin} {xhi s_n xlo r_n} xd {264.0 265.5} yu $yunder {
    lassign [pc $inst out] x y
    dl::stack m2 m4 $x $y
    lassign [pc xlatch $pin] lx ly
    dl::wire metal4 0.5 $x $y $xd $y $xd $yu $lx $yu
    dl::stack m2 m4 $lx $yu
    dl::wire metal2 0.32 $lx $yu $lx $ly
}

# ramp and vl to the switch, short and wide with contacts in parallel
set rp [lrange [dl::pinbox xlatch ramp] 1 end]
set vp [lrange [dl::pinbox xlatch vl] 1 end]
set xsw [dl::cx $rp]
set yr [dl::cy $rp]
set yv [dl::cy $vp]
set rc [lrange [dl::pinbox xcore ramp metal4] 1 end]
set yrc [dl::cy $rc]
dl::wire metal4 0.8 [lindex $rc 0] $yrc $xsw $yrc
dl::wire metal4 1.0 $xsw $yrc $xsw $yr
foreach dy {-0.6 0 0.6} { dl::stack m2 m4 $xsw [expr {$yr + $dy}] }
dl::wire metal3 0.5 $xsw [expr {$yr - 0.6}] $xsw [expr {$yr + 0.6}]
set vc [lrange [dl::pinbox xcore vl] 1 end]
set yvc [dl::cy $vc]
set xvj 223.0
dl::wire metal3 2.0 [lindex $vc 0] $yvc $xvj $yvc $xvj $yv $xsw $yv
foreach dy {-0.6 0 0.6} { dl::stack m2 m3 $xsw [expr {$yv + $dy}] }

# clk to the right edge
lassign [pc xlatch clk] x y
set xedge [expr {$xr + 2.5}]
dl::wire metal2 0.32 $x $y $xedge $y
dl::pin clk metal2 [expr {$xedge - 0.6}] [expr {$y - 0.16}] $xedge [expr {$y + 0.16}]

# INPUTS
# vref and ibias on metal2
lassign [pc xota vref] x y
set xedgel [expr {$xl - 2.5}]
dl::wire metal2 0.32 $xedgel $y $x $y
dl::pin vref metal2 $xedgel [expr {$y - 0.16}] [expr {$xedgel + 0.6}] [expr {$y + 0.16}]
lassign [pc xbias ibias] x y
set xib [expr {$x - 2.2}]
dl::wire metal2 0.32 $x $y $xib $y $xib $ytop
dl::pin ibias metal2 [expr {$xib - 0.16}] [expr {$ytop - 0.6}] [expr {$xib + 0.16}] $ytop

# SUPPLIES
# a leaf's metal1 rail out to x, then up to the ring's layer
proc rail {inst pin x ring} {
    lassign [dl::pinbox $inst $pin] layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set xs [expr {$x > $x2 ? $x2 - 0.4 : $x1 + 0.4}]
    dl::wire metal1 0.5 $xs $y $x $y
    dl::stack m1 $ring $x $y
}
rail xota vss $xl m4
rail xota vdd $xlv m4

# core to the bottom rings
foreach {pin x ring} [list vss 82.8 $yb vdd 81.5 $ybv] {
    lassign [pc xcore $pin] cx cy
    dl::wire metal2 0.32 $cx $cy $x $cy
    dl::stack m2 m4 $x $cy
    dl::wire metal4 0.5 $x $cy $x $ring
    dl::via via3 $x $ring
}

# latch
lassign [dl::pinbox xlatch vss] - x1 y1 x2 y2
set x [expr {$x1 + 1.5}]
set y [expr {($y1 + $y2) / 2.0}]
dl::stack m1 m4 $x $y
dl::wire metal4 0.5 $x $y $x $yb
dl::via via3 $x $yb
lassign [dl::pinbox xlatch vdd] - x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
dl::stack m1 m3 [expr {$x2 - 0.5}] $y
dl::wire metal3 0.5 [expr {$x2 - 0.5}] $y $xrv $y
dl::via via3 $xrv $y

# bias and comparators: metal1 where the rails line up, metal2 to the right rings
foreach {pin x} [list vss $xr vdd $xrv] {
    foreach inst {xhi xlo} {
        lassign [dl::pinbox $inst $pin] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        dl::stack m1 m2 [expr {$x2 - 0.5}] $y
        dl::wire metal2 0.5 [expr {$x2 - 0.5}] $y $x $y
        dl::stack m2 m4 $x $y
        # cmp_lo's vdd rail lies just under the top ring: join them on metal3
        if {$inst eq "xlo" && $pin eq "vdd"} { dl::wire metal3 0.5 $x $y $x $ytv }
    }
}
foreach pin {vss vdd} {
    lassign [dl::pinbox xbias $pin] - bx1 by1 bx2 by2
    lassign [dl::pinbox xhi $pin] - hx1 hy1 hx2 hy2
    set y [expr {(max($by1, $hy1) + min($by2, $hy2)) / 2.0}]
    dl::wire metal1 0.4 [expr {$bx1 + 0.4}] $y [expr {$hx1 + 0.4}] $y
}

# PORTS
dl::pin vss metal3 $xl [expr {$yb - 0.4}] [expr {$xl + 1.0}] [expr {$yb + 0.4}]
dl::pin vdd metal3 $xlv [expr {$ybv - 0.4}] [expr {$xlv + 1.0}] [expr {$ybv + 0.4}]

dl::finish declivity
quit -noprompt
