# meas_test.tcl: known-answer tests of the measurements the project's bench decks make (osc, supply,
# drift). Each case in tests/cases/meas_cases.tcl describes clk, ramp, vl and the supply current of a
# stand-in for the macro, cycle by cycle (per supply or per temperature where the bench sweeps one).
# This script writes the stand-in as a subcircuit named declivity built of PWL and B sources, runs the
# real bench deck on it in ngspice (the stand-in is included, the deck's fixture is pointed at
# tests/cases/fixture_stub.spice, and {vdd} is given as a .param), and
# compares each figure with the answer this script computes from the same description.
#
# A case with expect = fail is a garbled input: the deck must report a failed measure (or leave the
# figure out), never print a number as if it had measured one.
#
# Usage: tclsh tests/meas_test.tcl [OUTDIR]   (run from the project's root; OUTDIR default build/tests)
# Exit status: 0 when every case not listed in tests/cases/known_misses.txt passes; 1 otherwise, and 1
# when ngspice is missing. A listed miss is printed as such and does not fail the run.

set root [pwd]
set outdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/tests"}]
file mkdir $outdir
if {[auto_execok ngspice] eq ""} {
    puts "meas_test: ngspice not found"
    exit 1
}
source [file join $root tests cases meas_cases.tcl]

# --- waveforms ----------------------------------------------------------------------------------
# A cycle is a dict: t_ns (period), low_ns (clk low: the reset), vlo, vhi (ramp valley and top),
# bow (the ramp's shape: v = vlo + (vhi - vlo) (p + bow p (1 - p)), p the share of the charge time),
# dip_mv (how far the ramp falls in the first 4 ns after clk rises; 0 = none), bounce_mv (vl's bump
# during the reset above its resting value vl_v), and the latch's nodes at the reset's end: r_n falls
# rn_lead_ns before the next rising edge of clk and q falls q_ns after r_n; s_n is low for sn_low_ns from
# 1 ns before clk's fall (so it is still low at r_n's fall when sn_low_ns is long).
set t0_ns 60.0      ;# clk low and the ramp at its valley before the first rising edge
set vl_v 0.2

proc cyc {c key} {
    if {[dict exists $c $key]} { return [dict get $c $key] }
    switch $key {
        bow {return 0.0} dip_mv {return 0.0} bounce_mv {return 0.0}
        rn_lead_ns {return 1.5} q_ns {return 0.3} sn_low_ns {return 3.0}
        vlo {return 0.2} vhi {return 1.0}
    }
    error "cycle has no $key"
}

# the ramp's value at share p of the charge
proc ramp_at {c p} {
    set lo [cyc $c vlo]; set hi [cyc $c vhi]; set b [cyc $c bow]
    return [expr {$lo + ($hi - $lo) * ($p + $b * $p * (1.0 - $p))}]
}

# the ramp's value tau ns after clk's rise, as the PWL of waves draws it (400 straight steps)
proc ramp_after {c tau} {
    set th [expr {[dict get $c t_ns] - [dict get $c low_ns]}]
    set off [expr {[cyc $c dip_mv] > 0 ? 4.0 : 0.0}]
    set p [expr {($tau - $off) / ($th - $off)}]
    set k [expr {int(floor($p * 400))}]
    set pa [expr {$k / 400.0}]; set pb [expr {($k + 1) / 400.0}]
    set va [ramp_at $c $pa]; set vb [ramp_at $c $pb]
    return [expr {$va + ($vb - $va) * ($p - $pa) / ($pb - $pa)}]
}

# PWL point lists (time in s) for clk, ramp and vl, from a list of cycles at supply vdd
proc waves {cycles vdd} {
    global t0_ns vl_v
    set clk [list 0 0]; set ramp [list 0 [cyc [lindex $cycles 0] vlo]]; set vl [list 0 $vl_v]
    set q [list 0 0]; set rn [list 0 $vdd]; set sn [list 0 $vdd]
    set t $t0_ns
    set edge 0.2
    foreach c $cycles {
        set per [dict get $c t_ns]; set low [dict get $c low_ns]
        set th [expr {$per - $low}]
        set lo [cyc $c vlo]; set dip [expr {[cyc $c dip_mv] * 1e-3}]
        # a cycle with no charge time (low_ns >= t_ns) is a clk stuck low and a ramp at its valley
        if {$th <= 0} {
            set t [expr {$t + $per}]
            continue
        }
        # clk rises at t, falls at t + th, and the next cycle starts at t + per
        lappend clk [expr {($t - $edge/2) * 1e-9}] 0 [expr {($t + $edge/2) * 1e-9}] $vdd
        lappend clk [expr {($t + $th - $edge/2) * 1e-9}] $vdd [expr {($t + $th + $edge/2) * 1e-9}] 0
        # ramp: the dip (down by dip over 2 ns, back over 2 ns), then the charge in 400 steps
        lappend ramp [expr {$t * 1e-9}] $lo
        if {$dip > 0} {
            lappend ramp [expr {($t + 2.0) * 1e-9}] [expr {$lo - $dip}] [expr {($t + 4.0) * 1e-9}] $lo
            set ts [expr {$t + 4.0}]
        } else {
            set ts $t
        }
        set n 400
        for {set i 1} {$i <= $n} {incr i} {
            set p [expr {double($i) / $n}]
            lappend ramp [expr {($ts + $p * ($t + $th - $ts)) * 1e-9}] [ramp_at $c $p]
        }
        # the reset: the ramp falls to its valley in 1 ns and stays; vl bumps by bounce in 1 ns, back in 3
        lappend ramp [expr {($t + $th + 1.0) * 1e-9}] $lo
        set bb [expr {$vl_v + [cyc $c bounce_mv] * 1e-3}]
        lappend vl [expr {($t + $th) * 1e-9}] $vl_v [expr {($t + $th + 1.0) * 1e-9}] $bb \
            [expr {($t + $th + 4.0) * 1e-9}] $vl_v
        # the latch: q rises 0.5 ns before clk falls; s_n low from 1 ns before clk falls for sn_low_ns;
        # r_n low from rn_lead_ns before the next rise for 10 ns; q falls q_ns after r_n
        set tq1 [expr {$t + $th - 0.5}]
        set tsn [expr {$t + $th - 1.0}]
        set trn [expr {$t + $per - [cyc $c rn_lead_ns]}]
        set tq2 [expr {$trn + [cyc $c q_ns]}]
        foreach {lst a b lo hi} [list q $tq1 $tq2 0 $vdd  sn $tsn [expr {$tsn + [cyc $c sn_low_ns]}] $vdd 0 \
                                  rn $trn [expr {$trn + 10.0}] $vdd 0] {
            lappend $lst [expr {($a - $edge/2) * 1e-9}] $lo [expr {($a + $edge/2) * 1e-9}] $hi \
                [expr {($b - $edge/2) * 1e-9}] $hi [expr {($b + $edge/2) * 1e-9}] $lo
        }
        set t [expr {$t + $per}]
    }
    return [list $clk $ramp $vl $q $rn $sn]
}

proc pwl {pts} {
    set s ""
    foreach {t v} $pts { append s [format " %.6e %.6e" $t $v] }
    return "PWL($s )"
}

# The stand-in: per selector value (a supply or a temperature) one set of waves; B sources pick the set
# by v(vdd) or by temper. idd_ua sets a resistor from vdd to vss.
proc standin {file sel sets idd_ua vdd} {
    set f [open $file w]
    puts $f "* generated by tests/meas_test.tcl: a stand-in for the macro, for measurement tests only"
    puts $f ".subckt declivity vdd vss vref ibias ramp clk"
    puts $f "Xlatch qin vss meas_test_node"
    set i 0
    set names {}
    foreach {key cycles} $sets {
        lassign [waves $cycles [expr {$sel eq "vdd" ? $key : $vdd}]] c r v q rn sn
        puts $f "Vc$i c$i vss [pwl $c]"
        puts $f "Vr$i r$i vss [pwl $r]"
        puts $f "Vv$i v$i vss [pwl $v]"
        puts $f "Vq$i q$i vss [pwl $q]"
        puts $f "Vn$i n$i vss [pwl $rn]"
        puts $f "Vs$i s$i vss [pwl $sn]"
        lappend names $key $i
        incr i
    }
    foreach {node pre} {clk c ramp r vl v qin q r_n n s_n s} {
        set expr "v(${pre}0)"
        if {$i > 1} {
            # nested ternaries: the set whose key is nearest to the selector's value
            set keys [dict keys $names]
            set expr "v(${pre}[dict get $names [lindex $keys end]])"
            for {set k [expr {[llength $keys] - 2}]} {$k >= 0} {incr k -1} {
                set a [lindex $keys $k]; set b [lindex $keys [expr {$k + 1}]]
                set mid [expr {($a + $b) / 2.0}]
                set x [expr {$sel eq "vdd" ? "v(vdd)" : "temper"}]
                set expr "($x < $mid ? v(${pre}[dict get $names $a]) : $expr)"
            }
        }
        puts $f "B$node $node vss V = $expr"
    }
    if {$idd_ua > 0} {
        puts $f [format "Rload vdd vss %.6g" [expr {$vdd / ($idd_ua * 1e-6)}]]
    }
    puts $f ".ends declivity"
    puts $f ".subckt meas_test_node qin vss"
    puts $f "Bq q vss V = v(qin)"
    puts $f "Rq q vss 1k"
    puts $f ".ends meas_test_node"
    close $f
}

# --- the answers, from the same description ------------------------------------------------------
proc osc_answers {cycles idd_ua vdd} {
    global t0_ns
    # rising edges of clk: t0 + sum of the periods before
    set edges {}
    set t $t0_ns
    foreach c $cycles { lappend edges $t; set t [expr {$t + [dict get $c t_ns]}] }
    set ans [dict create]
    dict set ans freq_mhz [expr {3.0e3 / ([lindex $edges 3] - [lindex $edges 0])}]
    set slerr 0.0
    set duty 100.0; set low 0.0; set nl 0.0; set vmin 10.0; set vmax -10.0; set dip 0.0; set bnc 0.0
    foreach c [lrange $cycles 0 2] {
        set per [dict get $c t_ns]; set lw [dict get $c low_ns]
        set duty [expr {min($duty, 100.0 * ($per - $lw) / $per)}]
        set low [expr {max($low, $lw)}]
        set lo [cyc $c vlo]; set hi [cyc $c vhi]; set a [expr {$hi - $lo}]
        # 10% and 90% points, by bisection on p, then the largest deviation from their chord
        foreach q {0.1 0.9} {
            set target [expr {$lo + $q * $a}]
            set pa 0.0; set pb 1.0
            for {set k 0} {$k < 60} {incr k} {
                set pm [expr {($pa + $pb) / 2}]
                if {[ramp_at $c $pm] < $target} { set pa $pm } else { set pb $pm }
            }
            set p($q) $pa
        }
        set dev 0.0
        for {set k 0} {$k <= 2000} {incr k} {
            set pp [expr {$p(0.1) + ($p(0.9) - $p(0.1)) * $k / 2000.0}]
            set line [expr {$lo + 0.1 * $a + 0.8 * $a * ($pp - $p(0.1)) / ($p(0.9) - $p(0.1))}]
            set dev [expr {max($dev, abs([ramp_at $c $pp] - $line))}]
        }
        set nl [expr {max($nl, 100.0 * $dev / $a)}]
        # slope over 4 to 6% of the period against 40 to 60%, times from clk's rise
        set se [expr {([ramp_after $c [expr {0.06 * $per}]] - [ramp_after $c [expr {0.04 * $per}]]) / (0.02 * $per)}]
        set sm [expr {([ramp_after $c [expr {0.6 * $per}]] - [ramp_after $c [expr {0.4 * $per}]]) / (0.2 * $per)}]
        set slerr [expr {max($slerr, 100.0 * abs($se / $sm - 1.0))}]
        set vmin [expr {min($vmin, $lo - [cyc $c dip_mv] * 1e-3)}]
        set vmax [expr {max($vmax, $hi)}]
        set dip [expr {max($dip, [cyc $c dip_mv])}]
        set bnc [expr {max($bnc, [cyc $c bounce_mv])}]
    }
    dict set ans max_duty_pct $duty
    dict set ans clk_low_ns $low
    dict set ans nonlin_pct $nl
    dict set ans ramp_valley_v $vmin
    dict set ans ramp_peak_v $vmax
    dict set ans ramp_dip_mv $dip
    dict set ans vl_bounce_mv $bnc
    dict set ans ramp_slope_err_pct $slerr
    if {$idd_ua > 0} { dict set ans idd_ua [expr {$idd_ua * $vdd / ($vdd + $idd_ua * 1e-6)}] }
    return $ans
}

proc freq_of {cycles} {
    set s 0.0
    foreach c [lrange $cycles 0 2] { set s [expr {$s + [dict get $c t_ns]}] }
    return [expr {3.0e3 / $s}]
}

proc qd_of {cycles} {
    set m -1e9
    foreach c [lrange $cycles 0 2] { set m [expr {max($m, [cyc $c q_ns])}] }
    return $m
}

# s_n's level at r_n's fall: low when s_n's low window (from 1 ns before clk's fall) still covers it
proc sn_of {cycles vdd} {
    set m 10.0
    foreach c [lrange $cycles 0 2] {
        set th [expr {[dict get $c t_ns] - [dict get $c low_ns]}]
        set tsn [expr {$th - 1.0}]
        set trn [expr {[dict get $c t_ns] - [cyc $c rn_lead_ns]}]
        set v [expr {$trn < $tsn + [cyc $c sn_low_ns] ? 0.0 : $vdd}]
        set m [expr {min($m, $v)}]
    }
    return $m
}

proc low_of {cycles} {
    set m 0.0
    foreach c [lrange $cycles 0 2] { set m [expr {max($m, [dict get $c low_ns])}] }
    return $m
}

# --- one case ------------------------------------------------------------------------------------
proc run_case {name case} {
    global root outdir
    set bench [dict get $case bench]
    set vdd [expr {[dict exists $case vdd] ? [dict get $case vdd] : 1.8}]
    set idd [expr {[dict exists $case idd_ua] ? [dict get $case idd_ua] : 0}]
    set dir [file join $outdir $name]
    file mkdir $dir
    set sets [dict get $case sets]
    set sel [expr {$bench eq "supply" ? "vdd" : ($bench eq "drift" ? "temper" : "none")}]
    standin [file join $dir standin.spice] $sel $sets $idd $vdd
    # the bench deck, with its includes pointed at the stand-in, the stub fixture and the project
    set f [open [file join $root benches $bench.sp]]; set deck [read $f]; close $f
    # the deck takes the macro from signoff's netlist once it is drawn, or includes its schematic
    # before: either way the stand-in is included after the title line and the schematic dropped
    set out {}
    set first 1
    foreach line [split $deck \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> inc]} {
            switch $inc {
                osc/declivity.spice { continue }
                benches/fixture.spice { set line ".include [file join $root tests cases fixture_stub.spice]" }
                default { set line ".include [file join $root $inc]" }
            }
        }
        lappend out $line
        if {$first} {
            lappend out ".param vdd=$vdd"
            lappend out ".include [file normalize [file join $dir standin.spice]]"
            set first 0
        }
    }
    set f [open [file join $dir deck.sp] w]; puts $f [join $out \n]; close $f
    set rc [catch {exec ngspice -b [file join $dir deck.sp] 2>@1} log]
    set f [open [file join $dir run.log] w]; puts $f $log; close $f
    # figures printed as "name = number"; any failed measure or error
    set figs [dict create]
    set failed 0
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+) = ([-+0-9.eE]+)\s*$} $line -> k v] && [string is double -strict $v]} {
            dict set figs $k $v
        }
        if {[regexp -nocase {failed|^error} $line]} { set failed 1 }
    }
    if {[dict get $case expect] eq "fail"} {
        set fig [dict get $case figure]
        if {$failed || ![dict exists $figs $fig]} {
            return [list 1 "failed as it must (figure $fig [expr {[dict exists $figs $fig] ? "printed but the run reports a failed measure" : "not printed"}])"]
        }
        return [list 0 "garbled input gave $fig = [dict get $figs $fig] with no failure reported"]
    }
    # the answers
    switch $bench {
        osc { set ans [osc_answers [lindex $sets 1] $idd $vdd] }
        supply {
            set fl [freq_of [dict get $sets 1.62]]; set fh [freq_of [dict get $sets 1.98]]
            set ans [dict create f_1v62_mhz $fl f_1v98_mhz $fh \
                clk_low_1v62_ns [low_of [dict get $sets 1.62]] clk_low_1v98_ns [low_of [dict get $sets 1.98]] \
                fchange_pct [expr {100.0 * abs($fh - $fl) / $fl}] \
                q_after_rn_1v62_ns [qd_of [dict get $sets 1.62]] q_after_rn_1v98_ns [qd_of [dict get $sets 1.98]] \
                sn_at_rn_1v62_v [sn_of [dict get $sets 1.62] 1.62] sn_at_rn_1v98_v [sn_of [dict get $sets 1.98] 1.98]]
        }
        drift {
            set fa [freq_of [dict get $sets -40]]; set fb [freq_of [dict get $sets 27]]; set fc [freq_of [dict get $sets 125]]
            set ans [dict create f_m40_mhz $fa f_27_mhz $fb f_125_mhz $fc \
                drift_pct [expr {100.0 * (max($fa, $fb, $fc) - min($fa, $fb, $fc)) / $fb}]]
        }
    }
    if {$failed} { return [list 0 "the run reports a failure (see [file join $dir run.log])"] }
    set msg {}
    set ok 1
    dict for {k want} $ans {
        if {![dict exists $figs $k]} { set ok 0; lappend msg "$k missing"; continue }
        set got [dict get $figs $k]
        # tolerance: 1% of the answer or an absolute floor for figures near zero
        set floor [dict get {freq_mhz 0 max_duty_pct 0 clk_low_ns 0.05 nonlin_pct 0.02 idd_ua 0.1
            ramp_valley_v 0.001 ramp_peak_v 0.001 ramp_dip_mv 0.05 vl_bounce_mv 0.05 f_1v62_mhz 0
            f_1v98_mhz 0 clk_low_1v62_ns 0.05 clk_low_1v98_ns 0.05 fchange_pct 0.01 f_m40_mhz 0
            f_27_mhz 0 f_125_mhz 0 drift_pct 0.01 q_after_rn_1v62_ns 0.02 q_after_rn_1v98_ns 0.02
            sn_at_rn_1v62_v 0.01 sn_at_rn_1v98_v 0.01 ramp_slope_err_pct 0.05} $k]
        set tol [expr {max(0.01 * abs($want), $floor)}]
        if {abs($got - $want) > $tol} {
            set ok 0; lappend msg [format "%s = %g, answer %g" $k $got $want]
        } else {
            lappend msg [format "%s %g (answer %g)" $k $got $want]
        }
    }
    return [list $ok [join $msg ", "]]
}

# --- all cases -----------------------------------------------------------------------------------
set misses {}
set mf [file join $root tests cases known_misses.txt]
if {[file exists $mf]} {
    set f [open $mf]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend misses [lindex $line 0] }
    }
    close $f
}
set bad 0
foreach {name case} $meas_cases {
    lassign [run_case $name $case] ok msg
    if {$ok} {
        puts "pass  $name: $msg"
        if {$name in $misses} { puts "      ($name is listed in known_misses.txt and now passes: take it off the list)" }
    } elseif {$name in $misses} {
        puts "miss  $name (listed): $msg"
    } else {
        puts "FAIL  $name: $msg"
        set bad 1
    }
}
exit $bad
