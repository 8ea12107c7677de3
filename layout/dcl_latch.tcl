source [file join [file dirname [info script]] lib.tcl]
load dcl_latch

# PLACEMENT
# reset switch, then twelve columns of a pfet over an nfet on one gate
set xsw 0.6
set xc 6.3                  ;# first column, clear of the switch's gate loop
set pitch 2.51              ;# device 2.11 and 0.4 between rings
set ytop 11.0               ;# pfet tops
set xr [expr {$xc + 11 * $pitch + 2.11 + 0.8}]

set yvss 0.01
set yvdd [expr {$ytop - 0.01}]
set yn 0.99                 ;# nfet drain exits, inside every nfet's strip
set yp [expr {$ytop - 0.95}] ;# pfet drain exits, inside every pfet's strip
set ytrack {3.0 3.6 4.2 4.8 5.4}
set yclk [expr {$ytop - 1.6}]

# gate, pfet (name w left right), nfet (name w left right); s is the supply strip
set columns {
    g1  md2pa 3    s   gsw   md2na 1.5 s   gsw
    g1  md2pb 3    gsw s     md2nb 1.5 gsw s
    gsw mc1p  0.42 s   c1    mc1n  1   s   c1
    c1  mc2p  1    s   c2    mc2n  0.5 s   c2
    c2  mc3p  3    s   clk   mc3n  1.5 s   clk
    q   md1p  2    s   g1    md1n  1.5 s   g1
    r_n mb1p  2    s   qb    mb2n  1   s   nc
    q   mb2p  1    qb  s     mb1n  1   nc  qb
    rb  ma1p  4    s   na    ma1n  2   s   q
    s_n ma2p  2    na  q     ma3n  1   s   nd
    qb  ma3p  2    q   na    ma2n  1   nd  q
    r_n mrp   2    s   rb    mrn   1   s   rb
}

proc xcol {k} { return [expr {$::xc + $k * $::pitch}] }
proc xgate {k} { return [expr {[xcol $k] + 1.055}] }
# the gap right of column k (k = -1: left of the first column)
proc xgap {k} { return [expr {[xcol [expr {$k + 1}]] - 0.2}] }

# RESET SWITCH
# At L 0.15 the generator puts gate contacts above and below the fingers, so no strip can leave on
# metal1. The mcon covers 75% of each strip instead, and the free quarter takes three via1 cuts.
dl::dev msw sky130_fd_pr__nfet_01v8 $xsw 0 w 5 l 0.15 nf 6 viadrn +75 viasrc -75
set sd [dl::term msw sd]
set ylo 1e9; set yhi -1e9
foreach s $sd {
    set ylo [expr {min($ylo, [lindex $s 1] - 0.085)}]
    set yhi [expr {max($yhi, [lindex $s 3] + 0.085)}]
}
set yvl [dl::snap [expr {([lindex $sd 0 3] + $yhi) / 2.0}]]
set yramp [dl::snap [expr {($ylo + [lindex $sd 1 1]) / 2.0}]]
foreach s $sd k {0 1 2 3 4 5 6} {
    lassign $s x1 y1 x2 y2
    if {$k % 2 == 0} {
        dl::rect metal1 $x1 $y2 $x2 $yhi
        set y $yvl
    } else {
        dl::rect metal1 $x1 $ylo $x2 $y1
        set y $yramp
    }
    foreach dy {-0.32 0 0.32} { dl::via via1 [dl::cx $s] [expr {$y + $dy}] }
    dl::rect metal1 [expr {[dl::cx $s] - 0.16}] [expr {$y - 0.48}] [expr {[dl::cx $s] + 0.16}] [expr {$y + 0.48}]
}

# VL AND RAMP
# metal2 bars over the switch to 2.2 um pins
set xvl [expr {[lindex $sd 6 2] + 0.1}]
set xramp [expr {[lindex $sd 5 2] + 0.1}]
dl::rect metal2 0 [expr {$yvl - 0.5}] $xvl [expr {$yvl + 0.5}]
dl::rect metal2 0 [expr {$yramp - 0.5}] $xramp [expr {$yramp + 0.5}]

# GSW AT THE SWITCH
set gb [dl::strap msw gb]
set gt [dl::strap msw gt]
set xv [expr {[lindex [dl::term msw bbox] 2] + 0.3}]
dl::wire metal1 0.23 [lindex $gb 2] [dl::cy $gb] $xv [dl::cy $gb] $xv [dl::cy $gt] [lindex $gt 2] [dl::cy $gt]
dl::tap msw bottom

# LOGIC COLUMNS
set k 0
foreach {gate pn pw pl pr nn nw nl nr} $columns {
    set x [xcol $k]
    # a pfet's box is w + 1.84 high
    dl::dev $pn sky130_fd_pr__pfet_01v8 $x [expr {$ytop - $pw - 1.84}] w $pw l 0.15 topc 0
    dl::dev $nn sky130_fd_pr__nfet_01v8 $x 0 w $nw l 0.15 topc 1 botc 0
    dl::tap $pn top
    dl::tap $nn bottom

    # gate: nfet contact above its channel to pfet contact below its channel
    set g0 [dl::term $nn gt 0]
    set g1 [dl::term $pn gb 0]
    dl::wire metal1 0.23 [dl::cx $g0] [dl::cy $g0] [dl::cx $g0] [dl::cy $g1]

    # sources to the taps, drains out to the gaps
    foreach inst [list $pn $nn] roles [list [list $pl $pr] [list $nl $nr]] yexit [list $yp $yn] {
        foreach s [dl::term $inst sd] role $roles xg [list [xgap [expr {$k - 1}]] [xgap $k]] {
            if {$role eq "s"} {
                set r [dl::term $inst ring]
                set yt [expr {$inst eq $pn ? [lindex $r 3] - 0.1 : [lindex $r 1] + 0.1}]
                dl::wire metal1 0.23 [dl::cx $s] [dl::cy $s] [dl::cx $s] $yt
            } else {
                dl::wire metal1 0.23 [dl::cx $s] $yexit $xg $yexit
            }
        }
    }
    incr k
}

# NWELL
# down to the tallest pfet, so that the wells merge
set ylowp [expr {$ytop - 4 - 1.84}]
dl::rect nwell [xcol 0] $ylowp [expr {[xcol 11] + 2.11}] $ytop

# SUPPLY RAILS over the taps
dl::wire metal1 0.8 0.4 $yvss [expr {$xr - 0.4}] $yvss
dl::wire metal1 0.8 0.4 $yvdd [expr {$xr - 0.4}] $yvdd

# OUTPUTS IN THE GAPS
# gap, from, to
lassign $ytrack y0 y1 y2 y3 y4
foreach {k ya yb} [list \
    0 $yn $yp   2 $yn $yp   3 $yn $yp   4 $yn $yp   5 $yn $yp   11 $yn $yp \
    6 $yp $y3   7 $yn $y3 \
    8 $yn $y2   9 $yp $y2   10 $yn $y2] {
    dl::wire metal1 0.23 [xgap $k] $ya [xgap $k] $yb
}

# C1 AND C2
set yjog 4.5
dl::wire metal1 0.23 [xgap 2] $yjog [xgate 3] $yjog
dl::wire metal1 0.23 [xgap 3] $yjog [xgate 4] $yjog

# CHANNEL TRACKS
# track, via points (g a column's gate, v a gap, x an abscissa): gsw, g1, r_n, q, qb, rb
foreach {y points} [list \
    $y0 [list x $xv v 0 g 2] \
    $y1 {g 0 g 1 v 5} \
    $y1 {g 6 g 11} \
    $y2 {g 5 g 7 v 8 v 9 v 10} \
    $y3 {v 6 v 7 g 10} \
    $y4 {g 8 v 11}] {
    set xs {}
    foreach {kind v} $points {
        switch $kind {
            g { set x [xgate $v] }
            v { set x [xgap $v] }
            x { set x $v }
        }
        dl::via via1 $x $y
        lappend xs $x
    }
    dl::wire metal2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
}

# NA
dl::via via1 [xgap 8] $yp
dl::via via1 [xgap 10] $yp
dl::wire metal2 0.3 [xgap 8] $yp [xgap 10] $yp

# CLK
dl::via via1 [xgap 4] $yclk
dl::wire metal2 0.3 [xgap 4] $yclk [expr {$xr - 0.15}] $yclk

# S_N AND R_N
set ybot [expr {$yvss - 0.4}]
dl::via via1 [xgate 9] $y0
dl::wire metal2 0.3 [xgate 9] [expr {$ybot + 0.15}] [xgate 9] $y0
dl::wire metal2 0.3 [xgate 11] [expr {$ybot + 0.15}] [xgate 11] $y1

# PORTS
set h 0.16
dl::pin vss metal1 0 $ybot $xr [expr {$yvss + 0.4}]
dl::pin vdd metal1 0 [expr {$yvdd - 0.4}] $xr [expr {$yvdd + 0.4}]
dl::pin ramp metal2 0 [expr {$yramp - 1.1}] 0.6 [expr {$yramp + 1.1}]
dl::pin vl metal2 0 [expr {$yvl - 1.1}] 0.6 [expr {$yvl + 1.1}]
dl::pin s_n metal2 [expr {[xgate 9] - $h}] $ybot [expr {[xgate 9] + $h}] [expr {$ybot + 0.6}]
dl::pin r_n metal2 [expr {[xgate 11] - $h}] $ybot [expr {[xgate 11] + $h}] [expr {$ybot + 0.6}]
dl::pin clk metal2 [expr {$xr - 0.6}] [expr {$yclk - $h}] $xr [expr {$yclk + $h}]

dl::finish dcl_latch
quit -noprompt
