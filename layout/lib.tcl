namespace eval dl {
    variable defs        ;# generator and parameters -> generated cell
    variable geom        ;# generated cell -> dict of its terminal shapes (local um)
    variable place       ;# instance -> {dx dy}: local um to parent um
    array set defs {}
    array set geom {}
    array set place {}
}

# um to Magic's internal units, a 5 nm grid
proc dl::i {v} { return [expr {round($v * 200.0)}] }

# a coordinate on the 5 nm grid, so that a shape drawn symmetrically about it keeps its size
proc dl::snap {v} { return [expr {round($v * 200.0) / 200.0}] }

# PAINT

proc dl::rect {layer x1 y1 x2 y2} {
    set xa [dl::i [expr {min($x1, $x2)}]]; set xb [dl::i [expr {max($x1, $x2)}]]
    set ya [dl::i [expr {min($y1, $y2)}]]; set yb [dl::i [expr {max($y1, $y2)}]]
    box values ${xa}i ${ya}i ${xb}i ${yb}i
    paint $layer
}

# a wire of width w through points x1 y1 x2 y2 ...; consecutive points share x or y
proc dl::wire {layer w args} {
    set h [expr {$w / 2.0}]
    set args [lmap v $args {dl::snap $v}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        if {$xa != $xb && $ya != $yb} { error "dl::wire: segment $xa,$ya to $xb,$yb is not Manhattan" }
        dl::rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
            [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# one contact with its landing pads, centred on x y: mcon (li-m1), via1 (m1-m2), via2 (m2-m3),
# via3 (m3-m4), pcon (poly-li); a metal3 pad is 0.5 um square, the least area of metal3 alone
proc dl::via {kind x y} {
    switch $kind {
        pcon  { set cut polycont; set c 0.17; set lo {poly 0.33}; set hi {locali 0.33} }
        mcon  { set cut viali; set c 0.17; set lo {locali 0.17}; set hi {metal1 0.29} }
        via1  { set cut via1;  set c 0.26; set lo {metal1 0.32}; set hi {metal2 0.32} }
        via2  { set cut via2;  set c 0.28; set lo {metal2 0.37}; set hi {metal3 0.5} }
        via3  { set cut via3;  set c 0.32; set lo {metal3 0.5}; set hi {metal4 0.38} }
        default { error "dl::via: no contact $kind" }
    }
    set x [dl::snap $x]; set y [dl::snap $y]
    foreach {layer s} [concat $lo $hi] {
        set h [expr {$s / 2.0}]
        dl::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$c / 2.0}]
    dl::rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a stack of contacts from one layer up to another: li m1 m2 m3 m4 (poly below li)
proc dl::stack {from to x y} {
    set order {poly li m1 m2 m3 m4}
    set kinds {pcon mcon via1 via2 via3}
    set a [lsearch $order $from]; set b [lsearch $order $to]
    if {$a < 0 || $b < 0 || $a >= $b} { error "dl::stack: $from to $to" }
    for {set k $a} {$k < $b} {incr k} { dl::via [lindex $kinds $k] $x $y }
}

# a port label on metal, over the rectangle given
proc dl::pin {name layer x1 y1 x2 y2} {
    dl::rect $layer $x1 $y1 $x2 $y2
    box values [dl::i $x1]i [dl::i $y1]i [dl::i $x2]i [dl::i $y2]i
    label $name c $layer
    port make
}

# DEVICES

# the shapes of a generated cell, read from its .mag: the metal1 islands (merged touching
# rectangles), the metal3 and metal4 islands, and the tap ring on li
proc dl::read_mag {def} {
    set f [open $def.mag]; set text [read $f]; close $f
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    return $shapes
}

proc dl::touch {r s} {
    lassign $r a b c d; lassign $s e f g h
    return [expr {$a <= $g && $e <= $c && $b <= $h && $f <= $d}]
}

# merge touching rectangles into islands; each island is returned as its bounding box
proc dl::islands {rects} {
    set groups {}
    foreach r $rects {
        set hit {}; set rest {}
        foreach g $groups {
            set t 0
            foreach s $g { if {[dl::touch $r $s]} { set t 1; break } }
            if {$t} { lappend hit $g } else { lappend rest $g }
        }
        set merged [list $r]
        foreach g $hit { set merged [concat $merged $g] }
        set groups [concat $rest [list $merged]]
    }
    set out {}
    foreach g $groups {
        lassign [lindex $g 0] x1 y1 x2 y2
        foreach s $g {
            lassign $s a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        lappend out [list $x1 $y1 $x2 $y2]
    }
    return [lsort -real -index 0 $out]
}

# rectangles on the li plane: li itself and the contacts that carry it
proc dl::on_li {shapes} {
    set out {}
    foreach l {locali psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $l]} { set out [concat $out [dict get $shapes $l]] }
    }
    return $out
}

proc dl::bbox_of {shapes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# terminals of a generated cell, by its kind:
#   mos  sd   metal1 source/drain strips, left to right (even and odd strips are the two terminals)
#        gt, gb  metal1 gate contacts above and below the channel, one per finger, left to right
#        ring    the tap ring's outer box on li {x1 y1 x2 y2}
#   res  t    metal1 contact pads at the top of each resistor, left to right; b  the same at the bottom
#   mim  top    metal4 over the top plates, one island a column, left to right
#        botm4  metal4 strips over the bottom plates' contacts, one a column
#        bot    metal3 bottom plates, one a unit
proc dl::terminals {def kind} {
    set sh [dl::read_mag $def]
    set g [dict create bbox [dl::bbox_of $sh]]
    switch $kind {
        mos {
            set m1 [dl::islands [dict get $sh metal1]]
            set chan {}
            foreach l {nmos pmos} { if {[dict exists $sh $l]} { set chan [concat $chan [dict get $sh $l]] } }
            set ytop -1e9; set ybot 1e9
            foreach r $chan { set ytop [expr {max($ytop, [lindex $r 3])}]; set ybot [expr {min($ybot, [lindex $r 1])}] }
            set sd {}; set gt {}; set gb {}
            foreach r $m1 {
                lassign $r x1 y1 x2 y2
                if {$y1 >= $ytop} { lappend gt $r } elseif {$y2 <= $ybot} { lappend gb $r } else { lappend sd $r }
            }
            dict set g sd $sd; dict set g gt $gt; dict set g gb $gb
            set li [dl::islands [dl::on_li $sh]]
            # the ring is the li island that encloses the channel
            foreach r $li {
                lassign $r x1 y1 x2 y2
                if {$y1 < $ybot && $y2 > $ytop} { dict set g ring $r }
            }
        }
        res {
            set m1 [dl::islands [dict get $sh metal1]]
            set t {}; set b {}
            foreach r $m1 { if {[lindex $r 1] > 0} { lappend t $r } else { lappend b $r } }
            dict set g t $t; dict set g b $b
            set li [dl::islands [dl::on_li $sh]]
            dict set g ring [lindex [lsort -real -index 0 $li] 0]
        }
        mim {
            # an array (nx, ny) joins each column's top plates and each column's bottom contacts;
            # a top column is a wide metal4 island, a bottom contact strip a narrow one
            set top {}; set botm4 {}
            foreach r [dl::islands [dict get $sh metal4]] {
                if {[dl::width $r] > 2.0} { lappend top $r } else { lappend botm4 $r }
            }
            dict set g top $top
            dict set g botm4 $botm4
            dict set g bot [dl::islands [dict get $sh metal3]]
        }
    }
    return $g
}

# place a device: generate its cell the first time these parameters are seen, instance it
# (name inst) and move it so that its bounding box's lower-left corner is at x y
proc dl::dev {inst gen x y args} {
    variable defs; variable geom; variable place
    set kind [expr {[string match *fet* $gen] ? "mos" : ([string match *res* $gen] ? "res" : "mim")}]
    set key [concat $gen $args]
    set top [cellname list self]
    if {![info exists defs($key)]} {
        set before [cellname list children $top]
        box 0 0 0 0
        magic::gencell sky130::$gen $inst {*}$args
        select clear
        set def ""
        foreach c [cellname list children $top] { if {[lsearch $before $c] < 0} { set def $c } }
        if {$def eq ""} { error "dl::dev: no new cell for $inst ($gen $args)" }
        # a name of the leaf's own: the generator's names are not unique from one leaf to another
        set name ${top}_d[array size defs]
        cellname rename $def $name
        set def $name
        writeall force $def
        set defs($key) $def
        set geom($def) [dl::terminals $def $kind]
    } else {
        set def $defs($key)
        box 0 0 0 0
        getcell $def
        identify $inst
        select clear
    }
    select cell $inst
    move to [dl::i $x]i [dl::i $y]i
    set bb [box values]
    select clear
    lassign [dict get $geom($def) bbox] lx ly
    set place($inst) [list $def [expr {[lindex $bb 0] / 200.0 - $lx}] [expr {[lindex $bb 1] / 200.0 - $ly}]]
    return $inst
}

# a terminal's box (bbox, ring) or list of boxes (the others), or one of them by index, in the
# parent's um
proc dl::term {inst name {index ""}} {
    variable geom; variable place
    lassign $place($inst) def dx dy
    set v [dict get $geom($def) $name]
    set shift {{r dx dy} {
        lassign $r a b c d
        return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }}
    if {$name in {bbox ring}} { return [apply $shift $v $dx $dy] }
    set out {}
    foreach r $v { lappend out [apply $shift $r $dx $dy] }
    if {$index ne ""} { return [lindex $out $index] }
    return $out
}

proc dl::cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc dl::cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc dl::width {r} { return [expr {[lindex $r 2] - [lindex $r 0]}] }
proc dl::height {r} { return [expr {[lindex $r 3] - [lindex $r 1]}] }

# tie a device's tap ring to metal1 along one side (left right top bottom): mcon over the ring's li
# and metal1 over that; returns the metal1 box
proc dl::tap {inst side} {
    lassign [dl::term $inst ring] x1 y1 x2 y2
    # the ring is 0.17 um wide; its outer edge is the island's bounding box
    set w 0.17
    switch $side {
        left   { set r [list $x1 [expr {$y1 + 0.6}] [expr {$x1 + $w}] [expr {$y2 - 0.6}]] }
        right  { set r [list [expr {$x2 - $w}] [expr {$y1 + 0.6}] $x2 [expr {$y2 - 0.6}]] }
        bottom { set r [list [expr {$x1 + 0.6}] $y1 [expr {$x2 - 0.6}] [expr {$y1 + $w}]] }
        top    { set r [list [expr {$x1 + 0.6}] [expr {$y2 - $w}] [expr {$x2 - 0.6}] $y2] }
    }
    lassign $r a b c d
    dl::rect viali $a $b $c $d
    set m [list [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]]
    dl::rect metal1 {*}$m
    return $m
}

# a source or drain strip to a routing level: metal1 up (or down) from its end, via1 at the level
proc dl::up {box level} {
    dl::wire metal1 0.23 [dl::cx $box] [lindex $box 3] [dl::cx $box] $level
    dl::via via1 [dl::cx $box] $level
}
proc dl::down {box level} {
    dl::wire metal1 0.23 [dl::cx $box] [lindex $box 1] [dl::cx $box] $level
    dl::via via1 [dl::cx $box] $level
}

# a source or drain strip to the tap metal of its ring, level with the strip's middle
proc dl::totap {box tap} {
    set y [dl::cy $box]
    if {[dl::cx $tap] < [dl::cx $box]} { set x [lindex $tap 2] } else { set x [lindex $tap 0] }
    dl::wire metal1 0.23 $x $y [dl::cx $box] $y
}

# a row of resistor units in series, unit first to unit last: the first joint at its bottom pads
# (side b) or top pads (t), then alternately, each a metal1 bar over both pads
proc dl::chain {inst first last side} {
    set pads [dict create t [dl::term $inst t] b [dl::term $inst b]]
    for {set k $first} {$k < $last} {incr k} {
        lassign [lindex [dict get $pads $side] $k] a b
        lassign [lindex [dict get $pads $side] [expr {$k + 1}]] - - c d
        dl::rect metal1 $a $b $c $d
        set side [expr {$side eq "b" ? "t" : "b"}]
    }
}

# three inverters in a row, instances n1 p1 p2 n2 n3 p3, mirrored pairwise so that like devices face
# each other, gate contacts below: sources to the ring taps given (in that order), each output's two
# strips joined above the row at ydrain, each pair's gates bridged below it, the second and third
# inputs fed from the outputs before them on metal2 through ylow. The first input's via sits at x1 if
# given. Returns the three input vias' x and their y.
proc dl::inverters {taps ydrain ylow wm2 {x1 ""}} {
    foreach inst {n1 p1 p2 n2 n3 p3} k {0 1 0 1 0 1} t $taps {
        dl::totap [lindex [dl::term $inst sd] $k] $t
    }
    set xin {}
    foreach {n p dn dp} {n1 p1 1 0 p2 n2 1 0 n3 p3 1 0} {
        set a [lindex [dl::term $n sd] $dn]; set b [lindex [dl::term $p sd] $dp]
        dl::wire metal1 0.23 [dl::cx $a] [lindex $a 3] [dl::cx $a] $ydrain [dl::cx $b] $ydrain [dl::cx $b] [lindex $b 3]
        set ga [lindex [dl::term $n gb] 0]; set gb [lindex [dl::term $p gb] 0]
        set y1 [expr {min([lindex $ga 1], [lindex $gb 1])}]
        set y2 [expr {max([lindex $ga 3], [lindex $gb 3])}]
        dl::rect metal1 [lindex $ga 0] $y1 [lindex $gb 2] $y2
        lappend xin [expr {([lindex [dl::term $n bbox] 2] + [lindex [dl::term $p bbox] 0]) / 2.0}]
        set ygate [expr {($y1 + $y2) / 2.0}]
    }
    set xin [lsort -real $xin]
    if {$x1 ne ""} { set xin [lreplace $xin 0 0 $x1] }
    foreach x $xin { dl::via via1 $x $ygate }
    set d1 [expr {[dl::cx [lindex [dl::term p1 sd] 0]] + 0.25}]
    set d2 [expr {[dl::cx [lindex [dl::term n2 sd] 0]] - 0.45}]
    foreach d [list $d1 $d2] {
        dl::rect metal1 [expr {$d - 0.16}] [expr {$ydrain - 0.115}] [expr {$d + 0.16}] [expr {$ydrain + 0.115}]
        dl::via via1 $d $ydrain
    }
    dl::via via1 [lindex $xin 2] $ydrain
    dl::wire metal2 $wm2 $d1 $ydrain $d1 $ylow [lindex $xin 1] $ylow [lindex $xin 1] $ygate
    dl::wire metal2 $wm2 $d2 $ydrain $d2 $ylow [lindex $xin 2] $ylow [lindex $xin 2] $ygate
    return [list $xin $ygate]
}

# join a device's gate contacts (gt or gb) by a metal1 bar of their own height
proc dl::strap {inst which} {
    set bars [dl::term $inst $which]
    lassign [lindex $bars 0] x1 y1
    lassign [lindex $bars end] - - x2 y2
    dl::rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# LEAF CELLS IN THE TOP

# a leaf's port labels (and the bounding box of its .mag), read from its .mag on Magic's search path
proc dl::read_leaf {cell} {
    set file ""
    foreach dir [concat . [path search]] {
        if {[file exists [file join $dir $cell.mag]]} { set file [file join $dir $cell.mag]; break }
    }
    if {$file eq ""} { error "dl::read_leaf: no $cell.mag on the search path" }
    set f [open $file]; set text [read $f]; close $f
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set ports [dict create]
    set layer ""; set trans {1 0 0 0 1 0}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^transform (.*)} $line -> trans]} continue
        set r {}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ne "checkpaint"} {
            set r [list $a $b $c $d]
        }
        if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lassign $trans ta tb tc td te tf
            set xs [list [expr {$ta * $a + $tb * $b + $tc}] [expr {$ta * $c + $tb * $d + $tc}]]
            set ys [list [expr {$td * $a + $te * $b + $tf}] [expr {$td * $c + $te * $d + $tf}]]
            set r [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> l a b c d name]} {
            dict lappend ports $name [list $l [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
        if {$r ne {}} {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    set bbox [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    return [dict create bbox $bbox ports $ports]
}

# place a leaf (instance inst) with its bounding box's lower-left corner at x y. The leaf is read
# from its GDS before (exactly what its own checks saw); its bounding box is taken from Magic and its
# ports from its .mag
proc dl::leaf {inst cell x y} {
    variable geom; variable place
    if {![info exists geom($cell)]} {
        set geom($cell) [dl::read_leaf $cell]
        set top [cellname list self]
        load $cell
        select top cell
        units microns
        dict set geom($cell) bbox [box values]
        units internal
        select clear
        load $top
    }
    box values [dl::i $x]i [dl::i $y]i [dl::i $x]i [dl::i $y]i
    getcell $cell
    identify $inst
    select clear
    lassign [dict get $geom($cell) bbox] lx ly
    set place($inst) [list $cell [expr {$x - $lx}] [expr {$y - $ly}]]
    return $inst
}

# a leaf's port in the parent: {layer x1 y1 x2 y2}; a port labelled on several layers is picked by
# its layer
proc dl::pinbox {inst name {layer ""}} {
    variable geom; variable place
    lassign $place($inst) cell dx dy
    foreach p [dict get $geom($cell) ports $name] {
        lassign $p l a b c d
        if {$layer eq "" || $layer eq $l} {
            return [list $l [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    error "dl::pinbox: $inst has no port $name on $layer"
}

# WRITE

# save the cell and write its GDS into the current folder
proc dl::finish {cell} {
    select top cell
    units microns
    puts "$cell bbox (um): [box values]"
    units internal
    writeall force
    gds write $cell.gds
}
