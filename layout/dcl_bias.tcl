source [file join [file dirname [info script]] lib.tcl]
load dcl_bias

# DEVICES
# gate contacts below the channel only, so that the strips leave upwards
dl::dev rin sky130_fd_pr__res_high_po_1p41 0 0 w 1.41 l 13.25
dl::dev mn0 sky130_fd_pr__nfet_01v8 4.3 0 w 4 l 2 topc 0
dl::dev mn1 sky130_fd_pr__nfet_01v8 8.8 0 w 4 l 2 topc 0
dl::dev mp0 sky130_fd_pr__pfet_01v8 14.5 0 w 4 l 2 nf 2 topc 0

set xl -1.0
set xr 21.5
set yvss -2.0
set yvdd 20.5
set ygate -0.8
set ynb 7.2
set ypb 8.2
set xtrunk 3.6

# SUPPLY RAILS
dl::wire metal1 0.8 $xl $yvss $xr $yvss
dl::wire metal1 0.8 $xl $yvdd $xr $yvdd

# VSS
# tap rings, and the nfet sources into them
foreach m {mn0 mn1} {
    set t [dl::tap $m left]
    dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss
}
set t [dl::tap rin bottom]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 1] [dl::cx $t] $yvss
foreach m {mn0 mn1} {
    set s [dl::term $m sd 0]
    set t [dl::term $m ring]
    dl::wire metal1 0.4 [lindex $t 0] [dl::cy $s] [dl::cx $s] [dl::cy $s]
}

# VDD
set t [dl::tap mp0 left]
dl::wire metal1 0.29 [dl::cx $t] [lindex $t 3] [dl::cx $t] $yvdd
foreach k {0 2} {
    set s [dl::term mp0 sd $k]
    dl::wire metal1 0.23 [dl::cx $s] [lindex $s 3] [dl::cx $s] $yvdd
}

# NB
# A via1 must never sit on a contact area, so the resistor's pads leave sideways on metal1 first.
set rb [dl::term rin b 0]
dl::wire metal1 0.4 [dl::cx $rb] [dl::cy $rb] $xtrunk [dl::cy $rb]
dl::via via1 $xtrunk [dl::cy $rb]
dl::wire metal2 0.32 $xtrunk $ygate $xtrunk $ynb
set d0 [dl::term mn0 sd 1]
dl::wire metal1 0.23 [dl::cx $d0] [lindex $d0 3] [dl::cx $d0] $ynb
dl::via via1 [dl::cx $d0] $ynb
dl::wire metal2 0.32 $xtrunk $ynb [dl::cx $d0] $ynb
foreach m {mn0 mn1} {
    set g [dl::strap $m gb]
    dl::wire metal1 0.23 [dl::cx $g] [dl::cy $g] [dl::cx $g] $ygate
    dl::via via1 [dl::cx $g] $ygate
    set xg [dl::cx $g]
}
dl::wire metal2 0.32 $xtrunk $ygate $xg $ygate

# PB
# the pfet diode: gate strap joined to the middle strip
set d1 [dl::term mn1 sd 1]
dl::wire metal1 0.23 [dl::cx $d1] [lindex $d1 3] [dl::cx $d1] $ypb
dl::via via1 [dl::cx $d1] $ypb
set dp [dl::term mp0 sd 1]
set gp [dl::strap mp0 gb]
dl::wire metal1 0.23 [dl::cx $dp] [dl::cy $gp] [dl::cx $dp] [lindex $dp 3]
dl::wire metal1 0.23 [dl::cx $dp] [lindex $dp 3] [dl::cx $dp] $ypb
dl::via via1 [dl::cx $dp] $ypb
dl::wire metal2 0.32 [dl::cx $d1] $ypb $xr $ypb

# IBIAS
set rt [dl::term rin t 0]
dl::wire metal1 0.4 [dl::cx $rt] [dl::cy $rt] $xtrunk [dl::cy $rt]
dl::via via1 $xtrunk [dl::cy $rt]
dl::wire metal2 0.32 $xl [dl::cy $rt] $xtrunk [dl::cy $rt]

# nb to the left edge
set ynbpin 5.0
dl::wire metal2 0.32 $xl $ynbpin $xtrunk $ynbpin

# PORTS
set h 0.16
dl::pin vss metal1 $xl [expr {$yvss - 0.4}] [expr {$xl + 0.8}] [expr {$yvss + 0.4}]
dl::pin vdd metal1 $xl [expr {$yvdd - 0.4}] [expr {$xl + 0.8}] [expr {$yvdd + 0.4}]
dl::pin ibias metal2 $xl [expr {[dl::cy $rt] - $h}] [expr {$xl + 0.6}] [expr {[dl::cy $rt] + $h}]
dl::pin nb metal2 $xl [expr {$ynbpin - $h}] [expr {$xl + 0.6}] [expr {$ynbpin + $h}]
dl::pin pb metal2 [expr {$xr - 0.6}] [expr {$ypb - $h}] $xr [expr {$ypb + $h}]

dl::finish dcl_bias
quit -noprompt
