source [file join [file dirname [info script]] lib.tcl]
load dcl_core

# metal1 over part of a ring side
proc tap_part {inst side from to} {
    lassign [dl::term $inst ring] x1 y1 x2 y2
    switch $side {
        left  { set r [list $x1 $from [expr {$x1 + 0.17}] $to] }
        right { set r [list [expr {$x2 - 0.17}] $from $x2 $to] }
    }
    dl::rect viali {*}$r
    lassign $r a b c d
    dl::rect metal1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
}

# DEVICES
# capacitors, C on the reset switch's side
dl::dev cvl sky130_fd_pr__cap_mim_m3_1 0 0 w 27.3 l 27.3 nx 3 ny 2
dl::dev ct sky130_fd_pr__cap_mim_m3_1 92 0 w 17.58 l 17.58 nx 2 ny 2

# mirror row D D A A B B C C C C B B A A D D (A rtop, B ramp, C vh)
set ym 66.0
dl::dev mir sky130_fd_pr__pfet_01v8 0 $ym w 5 l 4 nf 16 botc 0

# string, a dummy at each end
dl::dev str sky130_fd_pr__res_high_po_1p41 75 $ym w 1.41 l 13.25 nx 29

set xl -1.0
set xr 135.0
set ytop 87.5

# BUSES
set yvh 64.6
set yramp 63.4
set yrtop 62.2
set yvdd 61.0
set yvss 59.4
set wb 0.5
set xmir [lindex [dl::term mir bbox] 2]
set xvh 73.6
dl::wire metal2 $wb $xl $yvdd $xmir $yvdd
dl::wire metal2 $wb $xl $yrtop $xmir $yrtop
dl::wire metal2 $wb 0.5 $yramp 133.0 $yramp
dl::wire metal2 $wb 0.5 $yvh $xvh $yvh
dl::wire metal2 $wb $xl $yvss 131.5 $yvss

# MIRROR
# strips to their buses
set busof {0 vdd 1 vdd 2 vdd 3 rtop 4 vdd 5 ramp 6 vdd 7 vh 8 vdd 9 vh 10 vdd 11 ramp 12 vdd 13 rtop
    14 vdd 15 vdd 16 vdd}
foreach {k bus} $busof {
    set s [dl::term mir sd $k]
    set y [set y$bus]
    dl::wire metal1 0.23 [dl::cx $s] [dl::cy $s] [dl::cx $s] $y
    dl::via via1 [dl::cx $s] $y
}

# gate strap, dummies to the ring
set gates [dl::term mir gt]
lassign [lindex $gates 2] gx1 gy1
lassign [lindex $gates 13] - - gx2 gy2
dl::rect metal1 $gx1 $gy1 $gx2 $gy2
set ring [dl::term mir ring]
set yg [expr {($gy1 + $gy2) / 2.0}]
foreach {a b side x} [list 0 1 left [lindex $ring 0] 14 15 right [lindex $ring 2]] {
    lassign [lindex $gates $a] x1 y1
    lassign [lindex $gates $b] - - x2 y2
    dl::rect metal1 $x1 $y1 $x2 $y2
    dl::wire metal1 0.23 $x $yg [expr {$side eq "left" ? $x1 : $x2}] $yg
}

# n-tap ring to vdd
foreach side {left right} {
    set t [dl::tap mir $side]
    dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd
    dl::via via1 [dl::cx $t] $yvdd
}

# pg to the top edge
set xpg [expr {($gx1 + $gx2) / 2.0}]
dl::wire metal1 0.23 $xpg $yg $xpg [expr {$ym + 8.2}]
dl::via via1 $xpg [expr {$ym + 8.2}]
dl::wire metal2 0.32 $xpg [expr {$ym + 8.2}] $xpg $ytop

# STRING
# R2 is units 1 to 11 and 17 to 27, R4 units 12 and 13, R3 units 14 to 16. R2's halves sit around
# R4 and R3 to cancel gradients in R2 + R4.
proc pad {which k} { return [dl::term str $which $k] }
proc jump {which k} {
    set a [pad $which $k]; set b [pad $which [expr {$k + 1}]]
    dl::wire metal1 0.5 [dl::cx $a] [dl::cy $a] [dl::cx $b] [dl::cy $b]
}
foreach k {1 3 5 7 9} { jump b $k }
foreach k {2 4 6 8 10} { jump t $k }
foreach k {17 19 21 23 25} { jump t $k }
foreach k {18 20 22 24 26} { jump b $k }
jump b 12
jump t 13
jump b 14
jump t 15

# R2's halves, below the ring
set ylo [expr {$ym - 0.6}]
foreach k {11 17} {
    set p [pad b $k]
    dl::wire metal1 0.3 [dl::cx $p] [dl::cy $p] [dl::cx $p] $ylo
    dl::via via1 [dl::cx $p] $ylo
}
dl::wire metal2 0.32 [dl::cx [pad b 11]] $ylo [dl::cx [pad b 17]] $ylo

# vlt above the ring
set yhi [expr {[lindex [dl::term str bbox] 3] + 0.9}]
foreach k {12 27} {
    set p [pad t $k]
    dl::wire metal1 0.3 [dl::cx $p] [dl::cy $p] [dl::cx $p] $yhi
    dl::via via1 [dl::cx $p] $yhi
}
dl::wire metal2 0.32 [dl::cx [pad t 12]] $yhi [dl::cx [pad t 27]] $yhi
set xvlt [dl::cx [pad t 27]]
dl::wire metal2 0.32 $xvlt $yhi $xvlt $ytop

# vh to its bus
set yvhs [expr {$yhi + 0.7}]
set p [pad t 1]
dl::wire metal1 0.3 [dl::cx $p] [dl::cy $p] [dl::cx $p] $yvhs
dl::via via1 [dl::cx $p] $yvhs
dl::wire metal2 0.32 [dl::cx $p] $yvhs $xvh $yvhs
dl::wire metal2 0.32 $xvh $yvh $xvh $ytop

# dummies and p-tap ring
set ring [dl::term str ring]
set yr1 [expr {[lindex $ring 1] + 0.6}]
set yr2 [expr {[lindex $ring 3] - 0.6}]
foreach {side k x} [list left 0 [lindex $ring 0] right 28 [lindex $ring 2]] {
    tap_part str $side $yr1 $yr2
    foreach which {t b} {
        set p [pad $which $k]
        dl::wire metal1 0.5 [expr {$x + 0.1}] [dl::cy $p] [dl::cx $p] [dl::cy $p]
    }
    dl::wire metal1 0.29 [expr {$x + ($side eq "left" ? 0.085 : -0.085)}] $yr1 \
        [expr {$x + ($side eq "left" ? 0.085 : -0.085)}] $yvss
    dl::via via1 [expr {$x + ($side eq "left" ? 0.085 : -0.085)}] $yvss
}

# R3 foot to vss
set p [pad b 16]
dl::wire metal1 0.3 [dl::cx $p] [dl::cy $p] [dl::cx $p] $yvss
dl::via via1 [dl::cx $p] $yvss

# CAPACITORS
# C_vl bottom plates to vss
set bots [dl::term cvl bot]
foreach r $bots { lappend rows([format %.1f [lindex $r 1]]) $r }
foreach key [array names rows] {
    set row [lsort -real -index 0 $rows($key)]
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
        dl::rect metal3 [lindex $a 2] [expr {[dl::cy $a] - 2}] [lindex $b 0] [expr {[dl::cy $a] + 2}]
    }
}
set ycvt [lindex [dl::term cvl bbox] 3]
foreach r [lrange [lsort -real -index 1 $bots] end-2 end] {
    set x [expr {[lindex $r 0] + 2.0}]
    dl::wire metal3 0.5 $x [expr {[lindex $r 3] - 0.5}] $x $yvss
    dl::via via2 $x $yvss
}

# C_vl top plates to the vl bar
set yvlbar [expr {$ycvt + 0.6}]
foreach r [dl::term cvl top] {
    dl::wire metal4 0.52 [dl::cx $r] [expr {$ycvt - 0.3}] [dl::cx $r] $yvlbar
}
set xvlc 91.0
dl::wire metal4 0.5 [dl::cx [lindex [dl::term cvl top] 0]] $yvlbar $xvlc $yvlbar

# vl bar down to C
set ctb [lsort -real -index 0 [dl::term ct bot]]
set yvlc [dl::cy [lindex $ctb 0]]
dl::wire metal4 0.5 $xvlc $yvlbar $xvlc $yvlc
dl::via via3 $xvlc $yvlc
dl::wire metal3 0.5 $xvlc $yvlc [expr {[lindex [lindex $ctb 0] 0] + 1.0}] $yvlc

# C bottom plates
foreach r $ctb { lappend crow([format %.1f [lindex $r 1]]) $r }
foreach key [array names crow] {
    set row [lsort -real -index 0 $crow($key)]
    set a [lindex $row 0]; set b [lindex $row 1]
    dl::rect metal3 [lindex $a 2] [expr {[dl::cy $a] - 2}] [lindex $b 0] [expr {[dl::cy $a] + 2}]
}

# C top plates to ramp
set yct [lindex [dl::term ct bbox] 3]
set yrampbar [expr {$yct + 0.9}]
foreach r [dl::term ct top] {
    dl::wire metal4 0.52 [dl::cx $r] [expr {$yct - 0.3}] [dl::cx $r] $yrampbar
}
dl::wire metal4 0.8 [dl::cx [lindex [dl::term ct top] 0]] $yrampbar $xr $yrampbar
set xrv 133.0
dl::via via3 $xrv $yrampbar
dl::wire metal3 0.5 $xrv $yrampbar $xrv $yramp
dl::via via2 $xrv $yramp

# vl from the string
set p [pad t 13]
set xvls [expr {([dl::cx $p] + [dl::cx [pad t 14]]) / 2.0}]
set yvls [expr {$yhi - 0.8}]
dl::wire metal1 0.3 $xvls [dl::cy $p] $xvls $yvls
dl::stack m1 m3 $xvls $yvls
dl::wire metal3 0.5 $xvls $yvls $xvls [dl::cy [lindex $ctb end]]

# vl to the right edge
set r [lindex [lsort -real -index 1 [lrange $ctb end-1 end]] end]
set yv [expr {[dl::cy $r] + 4}]
dl::wire metal3 2.0 [lindex $r 2] $yv $xr $yv

# ramp to the top edge
set xrt 74.4
dl::via via2 $xrt $yramp
dl::wire metal3 0.5 $xrt $yramp $xrt $ytop

# PORTS
set h 0.16
dl::pin vdd metal2 $xl [expr {$yvdd - 0.25}] [expr {$xl + 0.6}] [expr {$yvdd + 0.25}]
dl::pin vss metal2 $xl [expr {$yvss - 0.25}] [expr {$xl + 0.6}] [expr {$yvss + 0.25}]
dl::pin rtop metal2 $xl [expr {$yrtop - 0.25}] [expr {$xl + 0.6}] [expr {$yrtop + 0.25}]
dl::pin pg metal2 [expr {$xpg - $h}] [expr {$ytop - 0.6}] [expr {$xpg + $h}] $ytop
dl::pin vh metal2 [expr {$xvh - $h}] [expr {$ytop - 0.6}] [expr {$xvh + $h}] $ytop
dl::pin vlt metal2 [expr {$xvlt - $h}] [expr {$ytop - 0.6}] [expr {$xvlt + $h}] $ytop
dl::pin ramp metal4 [expr {$xr - 2.0}] [expr {$yrampbar - 0.4}] $xr [expr {$yrampbar + 0.4}]
dl::pin ramp metal3 [expr {$xrt - 0.25}] [expr {$ytop - 0.6}] [expr {$xrt + 0.25}] $ytop
dl::pin vl metal3 [expr {$xr - 2.0}] [expr {$yv - 1.0}] $xr [expr {$yv + 1.0}]

dl::finish dcl_core
quit -noprompt
