source [file join [file dirname [info script]] lib.tcl]
load dcl_cmp_hi

# LEVELS
# Metal2 runs along x, metal1 along y. In the middle channel the nmos strips rise no higher than x
# and the load strips fall no lower, so that the two rows' stubs never meet.
set yvss 0.0
set ynb 1.05
set yinp 1.65
set yinn 2.25
set yn 2.2            ;# nmos row
set yres 0.6          ;# resistor column
set ytail 9.5
set yd2n 10.1         ;# d2 under the pair, vss under the tail
set yvssl 10.1
set yx 10.85
set yd2p 11.6
set ys3 12.2
set ys4 12.8
set yy 13.7           ;# apart from s4, which runs beside it to the resistors
set yp 13.9           ;# load row
set yi 14.3           ;# inverter row
set ylow 14.35
set ydrain 17.9
set yjoin 20.5        ;# MP5 drains, above the load row
set yt1 21.1          ;# load gates: d2
set ys5 21.7
set yvdd 22.7
set xl 0.0
set xr 46.0
set xd2 0.6           ;# d2 link
set wm2 0.2           ;# metal2 lines, thin for less coupling between them
set xl2 [expr {$xl + $wm2 / 2}]   ;# metal2 line ends at the edges
set xr2 [expr {$xr - $wm2 / 2}]

# DEVICES
# pair: D A A B B B B A A D, A MN1 on inp, B MN2 on inn, tail on the odd strips
dl::dev pair sky130_fd_pr__nfet_01v8 1.4 $yn w 5 l 1 nf 10 topc 0
# MN6 (fingers 1 to 3) and MT (fingers 4 to 9) in one diffusion on nb
dl::dev sink sky130_fd_pr__nfet_01v8 16.97 $yn w 4 l 2 nf 9 topc 0
# Loads: D A B C C B A D, A MP3, B MP4, C MP5. C has its gate contacts below, so that x reaches
# MP5's gates straight from its line.
set xload 2.1
foreach k {0 1 2 3 4 5 6 7} {
    set contacts [expr {$k in {3 4} ? {topc 0} : {topc 1 botc 0}}]
    if {$k == 0} {
        dl::dev u0 sky130_fd_pr__pfet_01v8 $xload $yp w 5 l 0.15 {*}$contacts
        set ring [dl::term u0 ring]
        set pitch [expr {[lindex $ring 2] - [lindex $ring 0] - 0.17}]
    } else {
        dl::dev u$k sky130_fd_pr__pfet_01v8 [expr {$xload + $k * $pitch}] $yp w 5 l 0.15 {*}$contacts
    }
}
# degeneration: D R3 R4 R5 D in one ring
dl::dev res sky130_fd_pr__res_high_po_0p35 40.25 $yres w 0.35 l 14 nx 5
# inverters N1 P1 P2 N2 N3 P3, like devices facing; N1's tap lands on a sink vss strip
set x [expr {[dl::cx [lindex [dl::term sink sd] 1]] - 0.265}]
foreach {d gen w} {n1 nfet 0.42 p1 pfet 0.84 p2 pfet 1 n2 nfet 0.42 n3 nfet 1 p3 pfet 1.5} {
    dl::dev $d sky130_fd_pr__${gen}_01v8 $x $yi w $w l 0.15 topc 0
    set x [expr {[lindex [dl::term $d bbox] 2] + 0.3}]
}
# One n-well covers the facing pfets, whose rings stay apart because contacts of rings of unequal
# height clash.
lassign [dl::term p1 bbox] x1 y1
lassign [dl::term p2 bbox] - - x2
dl::rect nwell $x1 $y1 $x2 [lindex [dl::term p1 bbox] 3]

# SUPPLY RAILS
dl::rect metal1 $xl [expr {$yvss - 0.4}] $xr [expr {$yvss + 0.4}]
dl::rect metal1 $xl [expr {$yvdd - 0.4}] $xr [expr {$yvdd + 0.4}]

# VSS
foreach {m side} {pair left sink left res left res right} {
    set t [dl::tap $m $side]
    dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss
}
set tsink [dl::tap sink left]
dl::wire metal1 0.29 [dl::cx $tsink] [lindex $tsink 3] [dl::cx $tsink] $yvssl
dl::via via1 [dl::cx $tsink] $yvssl

# INPUT PAIR
set s [dl::term pair sd]
set g [dl::term pair gb]
# dummies: gate and outer strip to the tail
set s0 [lindex $s 0]; set g0 [lindex $g 0]
dl::rect metal1 [lindex $s0 0] [lindex $g0 1] [expr {[lindex $s0 2] + 0.35}] [expr {[lindex $s0 1] + 0.15}]
set s10 [lindex $s 10]; set g9 [lindex $g 9]
dl::rect metal1 [expr {[lindex $s10 0] - 0.35}] [lindex $g9 1] [lindex $s10 2] [expr {[lindex $s10 1] + 0.15}]
foreach k {0 1 3 5 7 9 10} { dl::up [lindex $s $k] $ytail }
foreach k {2 8} { dl::up [lindex $s $k] $yx }
foreach k {4 6} { dl::up [lindex $s $k] $yd2n }
# gates: inp on 2, 3, 8, 9; inn on 4 to 7
foreach {a b level} [list 1 2 $yinp 3 6 $yinn 7 8 $yinp] {
    set ga [lindex $g $a]; set gb [lindex $g $b]
    dl::rect metal1 [lindex $ga 0] [lindex $ga 1] [lindex $gb 2] [lindex $gb 3]
    set xg [expr {([lindex $ga 0] + [lindex $gb 2]) / 2.0}]
    dl::wire metal1 0.23 $xg [lindex $ga 1] $xg $level
    dl::via via1 $xg $level
    lappend xgate($level) $xg
}
dl::wire metal2 $wm2 $xl2 $yinp [lindex $xgate($yinp) end] $yinp
dl::wire metal2 $wm2 $xl2 $yinn [lindex $xgate($yinn) end] $yinn

# TAIL AND SINK
set s [dl::term sink sd]
foreach k {1 3 5 7 9} { dl::up [lindex $s $k] $yvssl }
foreach k {4 6 8} { dl::up [lindex $s $k] $ytail }
foreach k {0 2} { dl::up [lindex $s $k] $yy }
set g [dl::strap sink gb]
set xg [dl::cx [lindex [dl::term sink gb] 0]]
dl::wire metal1 0.23 $xg [lindex $g 1] $xg $ynb
dl::via via1 $xg $ynb
dl::wire metal2 $wm2 $xl2 $ynb $xg $ynb
dl::wire metal2 $wm2 [dl::cx [lindex [dl::term pair sd] 0]] $ytail [dl::cx [lindex $s 8]] $ytail

# LOADS
# vdd: outer ring sides and dummies
set tl [dl::tap u0 left]
set tr [dl::tap u7 right]
foreach t [list $tl $tr] { dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd }
foreach {u outer t} [list u0 0 $tl u7 1 $tr] {
    set s [dl::term $u sd]
    dl::rect metal1 [lindex $s 0 0] [expr {[lindex $s 0 1] - 0.3}] [lindex $s 1 2] [expr {[lindex $s 0 1] + 0.05}]
    dl::totap [lindex $s $outer] $t
    set gt [lindex [dl::term $u gt] 0]
    dl::wire metal1 0.23 [dl::cx $gt] [lindex $gt 3] [dl::cx $gt] $yvdd
}
# A and B strips: source left, drain right
foreach {u src drn} [list u1 $ys3 $yd2p u2 $ys4 $yx u5 $ys4 $yx u6 $ys3 $yd2p] {
    set s [dl::term $u sd]
    dl::down [lindex $s 0] $src
    dl::down [lindex $s 1] $drn
}
# A and B gates on d2
foreach {a b} {u1 u2 u5 u6} {
    set ga [lindex [dl::term $a gt] 0]; set gb [lindex [dl::term $b gt] 0]
    dl::rect metal1 [lindex $ga 0] [lindex $ga 1] [lindex $gb 2] [lindex $gb 3]
    set xg [expr {([lindex $ga 0] + [lindex $gb 2]) / 2.0}]
    dl::wire metal1 0.23 $xg [lindex $ga 3] $xg $yt1
    dl::via via1 $xg $yt1
}
dl::wire metal2 $wm2 $xd2 $yt1 $xg $yt1
dl::wire metal1 0.23 $xd2 $yt1 $xd2 $yd2n
foreach y [list $yt1 $yd2p $yd2n] { dl::via via1 $xd2 $y }
set ps [dl::term pair sd]
dl::wire metal2 $wm2 $xd2 $yd2n [dl::cx [lindex $ps 6]] $yd2n
dl::wire metal2 $wm2 $xd2 $yd2p [dl::cx [lindex [dl::term u6 sd] 1]] $yd2p

# MP5
# gates down to x, y strips joined above the row, s5 strips above that
set ga [lindex [dl::term u3 gb] 0]; set gb [lindex [dl::term u4 gb] 0]
dl::rect metal1 [lindex $ga 0] [lindex $ga 1] [lindex $gb 2] [lindex $gb 3]
dl::wire metal1 0.23 [dl::cx $ga] [lindex $ga 1] [dl::cx $ga] $yx
dl::via via1 [dl::cx $ga] $yx
dl::wire metal2 $wm2 [dl::cx [lindex $ps 2]] $yx [dl::cx [lindex $ps 8]] $yx
set a [lindex [dl::term u3 sd] 1]; set b [lindex [dl::term u4 sd] 0]
dl::wire metal1 0.23 [dl::cx $a] [lindex $a 3] [dl::cx $a] $yjoin [dl::cx $b] $yjoin [dl::cx $b] [lindex $b 3]
set xyv [expr {([dl::cx $a] + [dl::cx $b]) / 2.0}]
dl::via via1 $xyv $yjoin
dl::wire metal2 $wm2 $xyv $yjoin $xyv $yy
dl::up [lindex [dl::term u3 sd] 0] $ys5
dl::up [lindex [dl::term u4 sd] 1] $ys5

# DEGENERATION
# R5 runs the other way up, because s5 arrives from above the row.
set rt [dl::term res t]
set rb [dl::term res b]
set rtl [dl::tap res left]
set rtr [dl::tap res right]
foreach k {0 4} t [list $rtl $rtr] {
    dl::totap [lindex $rt $k] $t
    dl::totap [lindex $rb $k] $t
}
foreach k {1 2} level [list $ys3 $ys4] u {u1 u2} {
    set p [lindex $rt $k]
    dl::wire metal1 0.25 [dl::cx $p] [lindex $p 3] [dl::cx $p] $yvdd
    set p [lindex $rb $k]
    set yv [expr {[lindex $p 3] + 0.45}]
    dl::wire metal1 0.25 [dl::cx $p] [lindex $p 3] [dl::cx $p] $yv
    dl::via via1 [dl::cx $p] $yv
    dl::wire metal2 $wm2 [dl::cx [lindex [dl::term $u sd] 0]] $level [dl::cx $p] $level [dl::cx $p] $yv
}
set p [lindex $rt 3]
set yv [expr {[lindex $p 3] + 0.45}]
dl::wire metal1 0.25 [dl::cx $p] [lindex $p 3] [dl::cx $p] $yv
dl::via via1 [dl::cx $p] $yv
dl::wire metal2 $wm2 [dl::cx [lindex [dl::term u3 sd] 0]] $ys5 [dl::cx $p] $ys5 [dl::cx $p] $yv
set p [lindex $rb 3]
set xv [expr {([lindex $p 2] + [lindex $rb 4 0]) / 2.0}]
dl::wire metal1 0.25 [dl::cx $p] [dl::cy $p] $xv [dl::cy $p]
dl::wire metal1 0.17 $xv [dl::cy $p] $xv $yvdd

# VSS LINE UNDER THE INVERTERS
dl::wire metal2 $wm2 [dl::cx $tsink] $yvssl [dl::cx [lindex [dl::term sink sd] 9]] $yvssl

# INVERTERS
# y, yb, y2, out
set tn1 [dl::tap n1 left]
set tp1 [dl::tap p1 right]
set tp2 [dl::tap p2 left]
set tn2 [dl::tap n2 right]
set tn3 [dl::tap n3 left]
set tp3 [dl::tap p3 right]
# vss from the nfet rings onto sink source strips
dl::wire metal1 0.29 [dl::cx $tn1] [lindex $tn1 1] [dl::cx $tn1] $yvssl
set xs5 [dl::cx [lindex [dl::term sink sd] 5]]
set yb [expr {$yi - 0.3}]
dl::wire metal1 0.29 [dl::cx $tn2] [lindex $tn2 1] [dl::cx $tn2] $yb [dl::cx $tn3] $yb [dl::cx $tn3] [lindex $tn3 1]
dl::wire metal1 0.29 $xs5 $yb $xs5 $yvssl
foreach t [list $tp1 $tp2 $tp3] { dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd }
# outputs and inputs, the first over the sink's y strip
lassign [dl::inverters [list $tn1 $tp1 $tp2 $tn2 $tn3 $tp3] $ydrain $ylow $wm2 \
    [dl::cx [lindex [dl::term sink sd] 2]]] xin ygate
dl::wire metal2 $wm2 [lindex $xin 0] $ygate [lindex $xin 0] $yy

# Y
dl::wire metal2 $wm2 $xyv $yy [dl::cx [lindex [dl::term sink sd] 2]] $yy

# PORTS
set h 0.16
dl::wire metal2 $wm2 [lindex $xin 2] $ydrain $xr2 $ydrain
dl::pin vss metal1 $xl [expr {$yvss - 0.4}] [expr {$xl + 0.8}] [expr {$yvss + 0.4}]
dl::pin vdd metal1 $xl [expr {$yvdd - 0.4}] [expr {$xl + 0.8}] [expr {$yvdd + 0.4}]
dl::pin inp metal2 $xl [expr {$yinp - $h}] [expr {$xl + 0.6}] [expr {$yinp + $h}]
dl::pin inn metal2 $xl [expr {$yinn - $h}] [expr {$xl + 0.6}] [expr {$yinn + $h}]
dl::pin nb metal2 $xl [expr {$ynb - $h}] [expr {$xl + 0.6}] [expr {$ynb + $h}]
dl::pin out metal2 [expr {$xr - 0.6}] [expr {$ydrain - $h}] $xr [expr {$ydrain + $h}]

dl::finish dcl_cmp_hi
quit -noprompt
