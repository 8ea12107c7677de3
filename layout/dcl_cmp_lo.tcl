source [file join [file dirname [info script]] lib.tcl]
load dcl_cmp_lo

# a metal1 bar over a run of gate contacts, and a stub from its middle to a level, with a via
proc gates {first last level} {
    dl::rect metal1 [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]
    set x [expr {([lindex $first 0] + [lindex $last 2]) / 2.0}]
    if {$level < [lindex $first 1]} { set y [lindex $first 1] } else { set y [lindex $first 3] }
    dl::wire metal1 0.23 $x $y $x $level
    dl::via via1 $x $level
    return $x
}

# LEVELS
# Metal2 runs along x, metal1 along y. In the middle channel the nmos strips rise to the lower levels
# only and the pmos strips fall to the upper ones; d1 and o1 have a line in each half.
set yvss 0.0
set yo1b 1.05
set yd1b 1.65
set yn 2.2            ;# nmos row and inverters
set ylow 2.25
set ydrain 6.5
set yvssl 7.2         ;# L1
set yd1n 7.8          ;# L2: d1 under the pair, o2 under the second stage
set yo2 7.8
set yo1n 8.4
set yd1p 9.1
set yo1p 9.7
set yvddl 10.3
set ytail 10.9
set yp 10.7           ;# pmos row
set yinp 23.0
set yinn 23.6
set ypb 24.2
set yvdd 25.2
set xl 0.0
set xr 46.0
set wm2 0.2           ;# metal2 lines, thin for less coupling between them
set xl2 [expr {$xl + $wm2 / 2}]
set xr2 [expr {$xr - $wm2 / 2}]
set xd1 0.6           ;# d1 link
set xo1 16.75         ;# o1 link

# DEVICES
# Pair: D A B B A A B B A D, A MP1 on inp, B MP2 on inn, in a well of its own on the tail. Each unit
# is a device of its own, because a finger of l 0.25 is too short for a row of gate contacts.
set xpair 1.4
foreach k {0 1 2 3 4 5 6 7 8 9} {
    if {$k == 0} {
        dl::dev u0 sky130_fd_pr__pfet_01v8 $xpair $yp w 10 l 0.25 topc 1 botc 0
        set ring [dl::term u0 ring]
        set pitch [expr {[lindex $ring 2] - [lindex $ring 0] - 0.17}]
    } else {
        dl::dev u$k sky130_fd_pr__pfet_01v8 [expr {$xpair + $k * $pitch}] $yp w 10 l 0.25 topc 1 botc 0
    }
}
# MS sits over MN5 and MN6 and the first inverter, because o2 is the slow node.
dl::dev ms sky130_fd_pr__pfet_01v8 20.3 $yp w 8 l 2 nf 4 topc 1 botc 0
dl::dev mt sky130_fd_pr__pfet_01v8 32.7 $yp w 8 l 2 nf 4 topc 1 botc 0
# loads: D A A B B B B A A D, A MN1 on d1, B MN2 on o1, vss on the odd strips; MN5 and MN6 under MS
dl::dev ld sky130_fd_pr__nfet_01v8 1.4 $yn w 0.75 l 1 nf 10 topc 0
dl::dev mn sky130_fd_pr__nfet_01v8 18.72 $yn w 0.75 l 1 nf 8 topc 0
# inverters under MT, like devices facing
set x 31.0
foreach {d gen w} {n1 nfet 1 p1 pfet 0.42 p2 pfet 1 n2 nfet 0.5 n3 nfet 1 p3 pfet 2} {
    dl::dev $d sky130_fd_pr__${gen}_01v8 $x $yn w $w l 0.15 topc 0
    set x [expr {[lindex [dl::term $d bbox] 2] + 0.3}]
}
# One n-well covers the facing pfets, whose rings stay apart because contacts of rings of unequal
# height clash.
lassign [dl::term p1 bbox] x1 y1 - y2
lassign [dl::term p2 bbox] - - x2
dl::rect nwell $x1 $y1 $x2 $y2

# SUPPLY RAILS
dl::rect metal1 $xl [expr {$yvss - 0.4}] $xr [expr {$yvss + 0.4}]
dl::rect metal1 $xl [expr {$yvdd - 0.4}] $xr [expr {$yvdd + 0.4}]

# VSS
foreach m {ld mn} {
    set t [dl::tap $m left]
    dl::wire metal1 0.29 [dl::cx $t] $yvss [dl::cx $t] $yvssl
    dl::via via1 [dl::cx $t] $yvssl
    set tap($m) $t
}

# LOADS
set s [dl::term ld sd]
set g [dl::term ld gb]
# dummies: gate and outer strip on vss
set s0 [lindex $s 0]; set g0 [lindex $g 0]
dl::rect metal1 [lindex $s0 0] [lindex $g0 1] [expr {[lindex $s0 2] + 0.35}] [expr {[lindex $s0 1] + 0.15}]
set s10 [lindex $s 10]; set g9 [lindex $g 9]
dl::rect metal1 [expr {[lindex $s10 0] - 0.35}] [lindex $g9 1] [lindex $s10 2] [expr {[lindex $s10 1] + 0.15}]
dl::totap $s0 $tap(ld)
foreach k {1 3 5 7 9 10} { dl::up [lindex $s $k] $yvssl }
foreach k {2 8} { dl::up [lindex $s $k] $yd1n }
foreach k {4 6} { dl::up [lindex $s $k] $yo1n }
dl::wire metal2 $wm2 [dl::cx $tap(ld)] $yvssl [dl::cx $s10] $yvssl
set xa [gates [lindex $g 1] [lindex $g 2] $yd1b]
set xb [gates [lindex $g 3] [lindex $g 6] $yo1b]
set xc [gates [lindex $g 7] [lindex $g 8] $yd1b]
dl::wire metal2 $wm2 $xd1 $yd1b $xc $yd1b
dl::wire metal2 $wm2 $xd1 $yd1n [dl::cx [lindex $s 8]] $yd1n
dl::wire metal2 $wm2 [dl::cx [lindex $s 4]] $yo1n $xo1 $yo1n

# MN5 AND MN6
# o2 on the odd strips
set s [dl::term mn sd]
dl::totap [lindex $s 0] $tap(mn)
foreach k {2 4 6 8} { dl::up [lindex $s $k] $yvssl }
foreach k {1 3 5 7} { dl::up [lindex $s $k] $yo2 }
dl::wire metal2 $wm2 [dl::cx $tap(mn)] $yvssl [dl::cx [lindex $s 8]] $yvssl
set gm [dl::strap mn gb]
set xg [dl::cx [lindex [dl::term mn gb] 0]]
dl::wire metal1 0.23 $xg [lindex $gm 1] $xg $yo1b
dl::via via1 $xg $yo1b
dl::wire metal2 $wm2 $xb $yo1b $xg $yo1b

# INPUT PAIR
# tail: source strips, dummies and the ring, the pair's bulk
set tl [dl::tap u0 left]
set tr [dl::tap u9 right]
dl::wire metal1 0.29 [dl::cx $tl] [lindex $tl 1] [dl::cx $tl] $ytail
dl::via via1 [dl::cx $tl] $ytail
foreach {u outer t} [list u0 0 $tl u9 1 $tr] {
    set s [dl::term $u sd]
    dl::totap [lindex $s $outer] $t
    dl::down [lindex $s [expr {1 - $outer}]] $ytail
    set gt [lindex [dl::term $u gt] 0]
    dl::totap $gt $t
}
foreach u {u1 u2 u3 u4 u5 u6 u7 u8} { dl::down [lindex [dl::term $u sd] 0] $ytail }
foreach u {u1 u4 u5 u8} { dl::down [lindex [dl::term $u sd] 1] $yd1p }
foreach u {u2 u3 u6 u7} { dl::down [lindex [dl::term $u sd] 1] $yo1p }
dl::wire metal2 $wm2 $xd1 $yd1p [dl::cx [lindex [dl::term u8 sd] 1]] $yd1p
dl::wire metal2 $wm2 [dl::cx [lindex [dl::term u2 sd] 1]] $yo1p $xo1 $yo1p
# gates: inp on A, inn on B
set xs {}
foreach {a b} {u1 u1 u4 u5 u8 u8} {
    lappend xs [gates [lindex [dl::term $a gt] 0] [lindex [dl::term $b gt] 0] $yinp]
}
dl::wire metal2 $wm2 $xl2 $yinp [lindex $xs end] $yinp
foreach {a b} {u2 u3 u6 u7} {
    set x [gates [lindex [dl::term $a gt] 0] [lindex [dl::term $b gt] 0] $yinn]
}
dl::wire metal2 $wm2 $xl2 $yinn $x $yinn

# D1 AND O1 LINKS
dl::wire metal1 0.23 $xd1 $yd1p $xd1 $yd1b
foreach y [list $yd1p $yd1n $yd1b] { dl::via via1 $xd1 $y }
dl::wire metal1 0.23 $xo1 $yo1p $xo1 $yo1b
foreach y [list $yo1p $yo1n $yo1b] { dl::via via1 $xo1 $y }

# TAIL AND SOURCE
# vdd on the even strips, tail and o2 on the odd ones, gates up to pb
foreach {m drain} [list ms $yo2 mt $ytail] {
    set s [dl::term $m sd]
    set t [dl::tap $m left]
    set tap($m) $t
    dl::wire metal1 0.29 [dl::cx $t] $yvddl [dl::cx $t] $yvdd
    dl::via via1 [dl::cx $t] $yvddl
    dl::totap [lindex $s 0] $t
    set t [dl::tap $m right]
    dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd
    dl::totap [lindex $s 4] $t
    dl::down [lindex $s 2] $yvddl
    dl::down [lindex $s 1] $drain
    dl::down [lindex $s 3] $drain
    set gp [dl::strap $m gt]
    set xg [dl::cx [lindex [dl::term $m gt] end]]
    dl::wire metal1 0.23 $xg [lindex $gp 3] $xg $ypb
    dl::via via1 $xg $ypb
}
dl::wire metal2 $wm2 $xl2 $ypb $xg $ypb
dl::wire metal2 $wm2 [dl::cx $tl] $ytail [dl::cx [lindex [dl::term mt sd] 3]] $ytail

# INVERTERS
# o2, o3, o4, out
set tn1 [dl::tap n1 left]
set tp1 [dl::tap p1 right]
set tp2 [dl::tap p2 left]
set tn2 [dl::tap n2 right]
set tn3 [dl::tap n3 left]
set tp3 [dl::tap p3 right]
foreach t [list $tn1 $tn2 $tn3] { dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss }
foreach t [list $tp1 $tp2 $tp3] {
    dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvddl
    dl::via via1 [dl::cx $t] $yvddl
}
dl::wire metal2 $wm2 [dl::cx $tap(ms)] $yvddl [dl::cx $tp3] $yvddl
# outputs and inputs
lassign [dl::inverters [list $tn1 $tp1 $tp2 $tn2 $tn3 $tp3] $ydrain $ylow $wm2] xin ygate
dl::wire metal2 $wm2 [lindex $xin 0] $ygate [lindex $xin 0] $yo2

# O2
dl::wire metal2 $wm2 [dl::cx [lindex [dl::term mn sd] 1]] $yo2 [lindex $xin 0] $yo2

# PORTS
set h 0.16
dl::wire metal2 $wm2 [lindex $xin 2] $ydrain $xr2 $ydrain
dl::pin vss metal1 $xl [expr {$yvss - 0.4}] [expr {$xl + 0.8}] [expr {$yvss + 0.4}]
dl::pin vdd metal1 $xl [expr {$yvdd - 0.4}] [expr {$xl + 0.8}] [expr {$yvdd + 0.4}]
dl::pin inp metal2 $xl [expr {$yinp - $h}] [expr {$xl + 0.6}] [expr {$yinp + $h}]
dl::pin inn metal2 $xl [expr {$yinn - $h}] [expr {$xl + 0.6}] [expr {$yinn + $h}]
dl::pin pb metal2 $xl [expr {$ypb - $h}] [expr {$xl + 0.6}] [expr {$ypb + $h}]
dl::pin out metal2 [expr {$xr - 0.6}] [expr {$ydrain - $h}] $xr [expr {$ydrain + $h}]

dl::finish dcl_cmp_lo
quit -noprompt
