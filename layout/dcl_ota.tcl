source [file join [file dirname [info script]] lib.tcl]
load dcl_ota

# a metal1 stub from the near end of a strip or gate bar to a bus level, and a via1 onto it
proc stub {box y} {
    set x [dl::cx $box]
    set from [expr {abs($y - [lindex $box 1]) < abs($y - [lindex $box 3]) ? [lindex $box 1] : [lindex $box 3]}]
    dl::wire metal1 0.23 $x $from $x $y
    dl::via via1 $x $y
    return $x
}

# EDGES AND LEVELS
set xl -0.6
set xr 77.8
set yvss 0.0
set yvdd 47.9
set ygb2 20.7        ;# vthrd under the lower pair row
set ygb1 21.4        ;# fb under the lower pair row
set ypg 29.6         ;# channel between the pair rows
set yd1 30.3
set ytail 31.0
set ysrc 31.7
set ygt1 39.7        ;# pb and fb over the upper row
set ygt2 40.4        ;# vthrd over the upper row
set yexit 47.0       ;# divider exits and the top pins' vias
set yss 11.2         ;# between the NMOS pair and MCC
set yd1n 11.9
set ypgn 12.6

# DEVICES
# The pair is a quad (TL, BR on vthrd; TR, BL on fb). Its upper row is shifted half a strip pitch, so
# that every strip of both rows reaches the channel between them on its own track.
dl::dev rd sky130_fd_pr__res_high_po_0p35 0 0.9 w 0.35 l 40 nx 15
dl::dev r1 sky130_fd_pr__res_high_po_1p41 14.2 0.9 w 1.41 l 13.25 nx 20
set pitch 2.29
set xtl 26.13
set xbl [expr {$xtl - $pitch / 2.0}]
dl::dev mt  sky130_fd_pr__pfet_01v8 15.3 32.2 w 5 l 2 nf 4 topc 1 botc 0
dl::dev mtl sky130_fd_pr__pfet_01v8 $xtl 32.2 w 5 l 2 nf 4 topc 1 botc 0
dl::dev mtr sky130_fd_pr__pfet_01v8 [expr {$xtl + 10.83}] 32.2 w 5 l 2 nf 4 topc 1 botc 0
dl::dev mbl sky130_fd_pr__pfet_01v8 $xbl 22.2 w 5 l 2 nf 4 topc 0
dl::dev mbr sky130_fd_pr__pfet_01v8 [expr {$xbl + 10.83}] 22.2 w 5 l 2 nf 4 topc 0
dl::dev mn sky130_fd_pr__nfet_01v8 55.4 0.9 w 8 l 4 nf 2 topc 0
dl::dev mcc sky130_fd_pr__pfet_01v8 55.4 13.2 w 30 l 20 topc 0

# one n-well over MT and the quad
lassign [dl::term mt bbox] x1 - - y2
lassign [dl::term mbl bbox] - y1
lassign [dl::term mtr bbox] - - x2
dl::rect nwell $x1 $y1 $x2 $y2

# SUPPLY RAILS
dl::wire metal1 0.8 [expr {$xl + 0.4}] $yvss [expr {$xr - 0.4}] $yvss
dl::wire metal1 0.8 [expr {$xl + 0.4}] $yvdd [expr {$xr - 0.4}] $yvdd

# DIVIDER
# vref in at the top of unit 0, vthrd after unit 9, vss after unit 14
set top [dl::term rd t]
set bot [dl::term rd b]
dl::chain rd 0 14 b
set t [dl::tap rd bottom]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss
set p [lindex $bot 14]
dl::wire metal1 0.25 [dl::cx $p] [lindex $p 1] [dl::cx $p] [lindex $t 3]
set p [lindex $top 0]
dl::wire metal1 0.25 [dl::cx $p] [lindex $p 3] [dl::cx $p] $yexit
set xvref [dl::cx $p]
dl::via via1 $xvref $yexit
dl::wire metal2 0.32 [expr {$xl + 0.16}] $yexit $xvref $yexit
set xvt [expr {([lindex $top 9 2] + [lindex $top 10 0]) / 2.0}]
dl::wire metal1 0.23 $xvt [lindex $top 9 3] $xvt $yexit
dl::via via1 $xvt $yexit

# R1
# rtop at the top of bar 18, fb between bars 6 and 7, vss after bar 1 into the dummy bar 0
set top [dl::term r1 t]
set bot [dl::term r1 b]
dl::chain r1 1 18 b
lassign [lindex $top 0] a b
lassign [lindex $top 1] - - c d
dl::rect metal1 $a $b $c $d
set tl [dl::tap r1 left]
set tr [dl::tap r1 right]
foreach t [list $tl $tr] {
    dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss
}
# dummies on the side taps
foreach p [list [lindex $top 0] [lindex $bot 0]] {
    dl::wire metal1 0.4 [lindex $tl 0] [dl::cy $p] [dl::cx $p] [dl::cy $p]
}
foreach p [list [lindex $top 19] [lindex $bot 19]] {
    dl::wire metal1 0.4 [dl::cx $p] [dl::cy $p] [lindex $tr 2] [dl::cy $p]
}
set xfb [expr {([lindex $top 6 2] + [lindex $top 7 0]) / 2.0}]
set yr1 [lindex $top 6 3]
set p [lindex $top 18]
set xrtop [dl::cx $p]
dl::wire metal1 0.25 $xrtop [lindex $p 3] $xrtop [expr {$yexit - 0.1}]
dl::via via1 $xrtop [expr {$yexit - 0.1}]
dl::wire metal2 0.32 $xrtop [expr {$yexit - 0.1}] $xrtop [expr {$yvdd + 0.24}]

# GATES
# pb from the left edge
set g [dl::strap mt gt]
set x [stub $g $ygt1]
dl::wire metal2 0.32 [expr {$xl + 0.16}] $ygt1 $x $ygt1
# vthrd: left trunk to TL above and BR below
set xtrunk 14.4
dl::wire metal2 0.32 $xvt $yexit $xtrunk $yexit
dl::via via1 $xtrunk $yexit
dl::wire metal1 0.3 $xtrunk $yexit $xtrunk $ygb2
dl::via via1 $xtrunk $ygt2
dl::via via1 $xtrunk $ygb2
set g [dl::strap mtl gt]
set x [stub $g $ygt2]
dl::wire metal2 0.32 $xtrunk $ygt2 $x $ygt2
set g [dl::strap mbr gb]
set x [stub $g $ygb2]
dl::wire metal2 0.32 $xtrunk $ygb2 $x $ygb2
# fb: up into BL, right trunk to TR above
set xfbt 48.5
set g [dl::strap mbl gb]
dl::wire metal1 0.23 $xfb $yr1 $xfb [dl::cy $g]
dl::via via1 $xfb $ygb1
dl::wire metal2 0.32 $xfb $ygb1 $xfbt $ygb1
dl::via via1 $xfbt $ygb1
dl::wire metal1 0.3 $xfbt $ygb1 $xfbt $ygt1
dl::via via1 $xfbt $ygt1
set g [dl::strap mtr gt]
set x [stub $g $ygt1]
dl::wire metal2 0.32 $x $ygt1 $xfbt $ygt1

# CHANNEL
# sources on even strips, drains on odd ones
set t [dl::tap mt left]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd
set s [dl::term mt sd 0]
dl::wire metal1 0.4 [lindex $t 0] [dl::cy $s] [dl::cx $s] [dl::cy $s]
set xs {}
foreach k {0 2 4} { lappend xs [stub [dl::term mt sd $k] $ysrc] }
dl::wire metal2 0.32 [lindex $xs 0] $ysrc [lindex $xs end] $ysrc
set xtail {}
foreach k {1 3} { lappend xtail [stub [dl::term mt sd $k] $ytail] }
set xd1 {}
set xpg {}
foreach {inst drain} {mtl pg mtr d1 mbl d1 mbr pg} {
    foreach k {0 2 4} { lappend xtail [stub [dl::term $inst sd $k] $ytail] }
    foreach k {1 3} { lappend x$drain [stub [dl::term $inst sd $k] [set y$drain]] }
}
set xtail [lsort -real $xtail]
dl::wire metal2 0.32 [lindex $xtail 0] $ytail [lindex $xtail end] $ytail

# pair well tap on TR's ring
set t [dl::tap mtr right]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd

# LOAD AND COMPENSATION
# MN1 and MN2 as one two-finger device: strips d1, vss, pg; the gate bar joined to d1
set xd1t 53.8
set xpgt 54.6
set g [dl::strap mn gb]
set s0 [dl::term mn sd 0]
dl::rect metal1 [lindex $s0 0] [lindex $g 1] [expr {[lindex $g 0] + 0.3}] [expr {[lindex $s0 1] + 0.2}]
set t [dl::tap mn bottom]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss
set x [stub [dl::term mn sd 1] $yss]
set xss 66.3
dl::wire metal2 0.32 $x $yss $xss $yss
dl::via via1 $xss $yss
dl::wire metal1 0.3 $xss $yss $xss $yvss
lappend xd1 [stub $s0 $yd1n]
lappend xpg [stub [dl::term mn sd 2] $ypgn]

# MCC: strips and ring to vdd, gate to pg
foreach k {0 1} {
    set s [dl::term mcc sd $k]
    dl::wire metal1 0.23 [dl::cx $s] [lindex $s 3] [dl::cx $s] $yvdd
}
set t [dl::tap mcc right]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd
lappend xpg [stub [dl::term mcc gb 0] $ypgn]

# d1 and pg trunks, pg on to the top edge
dl::wire metal2 0.32 [lindex [lsort -real $xd1] 0] $yd1 $xd1t $yd1
dl::via via1 $xd1t $yd1
dl::wire metal1 0.3 $xd1t $yd1 $xd1t $yd1n
dl::via via1 $xd1t $yd1n
dl::wire metal2 0.32 $xd1t $yd1n [lindex $xd1 end] $yd1n
dl::wire metal2 0.32 [lindex [lsort -real $xpg] 0] $ypg $xpgt $ypg
dl::via via1 $xpgt $ypg
dl::wire metal1 0.3 $xpgt $ypgn $xpgt [expr {$yexit - 0.1}]
dl::via via1 $xpgt $ypgn
dl::via via1 $xpgt [expr {$yexit - 0.1}]
dl::wire metal2 0.32 $xpgt $ypgn [lindex [lsort -real $xpg] end] $ypgn
dl::wire metal2 0.32 $xpgt [expr {$yexit - 0.1}] $xpgt [expr {$yvdd + 0.24}]

# PORTS
set h 0.16
dl::pin vss metal1 $xl [expr {$yvss - 0.4}] [expr {$xl + 0.8}] [expr {$yvss + 0.4}]
dl::pin vdd metal1 $xl [expr {$yvdd - 0.4}] [expr {$xl + 0.8}] [expr {$yvdd + 0.4}]
dl::pin vref metal2 $xl [expr {$yexit - $h}] [expr {$xl + 0.6}] [expr {$yexit + $h}]
dl::pin pb metal2 $xl [expr {$ygt1 - $h}] [expr {$xl + 0.6}] [expr {$ygt1 + $h}]
dl::pin rtop metal2 [expr {$xrtop - $h}] [expr {$yvdd - 0.2}] [expr {$xrtop + $h}] [expr {$yvdd + 0.4}]
dl::pin pg metal2 [expr {$xpgt - $h}] [expr {$yvdd - 0.2}] [expr {$xpgt + $h}] [expr {$yvdd + 0.4}]

dl::finish dcl_ota
quit -noprompt
