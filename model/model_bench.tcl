namespace eval mb {
    variable params {slope vh vlt vl t_hi t_lo t_hi_rec t_lo_rec tau t_set t_rst t_clk_f t_clk_r}
    variable nets {ramp vh vlt vl s_n r_n nb pb pg rtop clk}
}

# FIGURES
# "name = number" lines of a log; every wanted name must be there exactly once, as a number
proc mb::figures {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $wanted} continue
        if {[dict exists $found $name]} { error "figure $name printed twice" }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name is not a number: $value"
        }
        dict set found $name $value
    }
    foreach name $wanted {
        if {![dict exists $found $name]} { error "figure $name missing" }
    }
    return $found
}

# period error of the model against the transistors, in % of the transistors' period
proc mb::period_error_pct {t_model t_transistors} {
    foreach v [list $t_model $t_transistors] {
        if {![string is double -strict $v] || $v <= 0} { error "period not a positive number: $v" }
    }
    return [expr {100.0 * abs($t_model - $t_transistors) / $t_transistors}]
}

# TOP WIRING
# Capacitance (F) that the top's own wiring adds to each net: the flat top's parasitics on the net
# less those that the blocks' extractions already hold on their ports. netlist: the configured
# netlist text; ports: {cell {port net ...} ...} for each instance of the top.
proc mb::wire_caps {netlist top ports nets} {
    set total [dict create]
    set cell ""
    set portnets {}
    foreach line [split $netlist \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] == 0} continue
        set key [string tolower [lindex $f 0]]
        if {$key eq ".subckt"} {
            set cell [lindex $f 1]
            continue
        }
        if {$key eq ".ends"} { set cell ""; continue }
        if {$cell eq "" || ![string match c* $key] || [llength $f] < 4} continue
        set value [mb::spice_number [lindex $f 3]]
        foreach node [lrange $f 1 2] {
            set sum [expr {[dict exists $total "$cell,$node"] ? [dict get $total "$cell,$node"] : 0.0}]
            dict set total "$cell,$node" [expr {$sum + $value}]
        }
    }
    if {![dict exists $total "$top,ramp"]} { error "no parasitic capacitors of $top on ramp" }
    set extra [dict create]
    foreach net $nets {
        set c [expr {[dict exists $total "$top,$net"] ? [dict get $total "$top,$net"] : 0.0}]
        foreach {cell map} $ports {
            foreach {port n} $map {
                if {$n eq $net && [dict exists $total "$cell,$port"]} {
                    set c [expr {$c - [dict get $total "$cell,$port"]}]
                }
            }
        }
        dict set extra $net [expr {$c > 0 ? $c : 0.0}]
    }
    return $extra
}

# whether the configured netlist holds the top as signoff's extraction (else its schematic, which has
# no wiring of its own)
proc mb::top_extracted {netlist top} {
    return [regexp -line "^\\*\\s*$top, extracted by" $netlist]
}

# whether a subcircuit of the netlist holds any capacitor
proc mb::has_caps {netlist cell} {
    set inside 0
    foreach line [split $netlist \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] == 0} continue
        set key [string tolower [lindex $f 0]]
        if {$key eq ".subckt"} { set inside [expr {[lindex $f 1] eq $cell}]; continue }
        if {$key eq ".ends"} { set inside 0; continue }
        if {$inside && [string match c* $key]} { return 1 }
    }
    return 0
}

# the cell that a deck's Xdut instantiates
proc mb::dut {deck} {
    set fd [open $deck]
    set text [read $fd]
    close $fd
    if {![regexp -line {^Xdut\s.*\s(\S+)\s*$} $text -> cell]} { error "no Xdut line in $deck" }
    return $cell
}

proc mb::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set t [string tolower $text]
    if {[string is double -strict $t]} { return $t }
    foreach {suffix s} $scale {
        if {[regexp "^(\[-+0-9.e\]+)$suffix\[a-z\]*\$" $t -> number] && [string is double -strict $number]} {
            return [expr {$number * $s}]
        }
    }
    error "not a SPICE number: $text"
}

# RUNS
# A deck of benches/model is the run's title line, the corner's header and netlist, the extra lines,
# then its body; its includes of benches/ point into the project.
proc mb::write_deck {src out extra} {
    variable root
    set fd [open $src]
    set lines [split [read $fd] \n]
    close $fd
    set body [join [lrange $lines 1 end] \n]
    regsub -all {(?n)^\.include benches/} $body ".include $root/benches/" body
    set fd [open $out w]
    puts $fd [lindex $lines 0]
    puts $fd ".include $::env(SIGNOFF_HEADER)"
    puts $fd ".include $::env(SIGNOFF_NETLIST)"
    puts $fd $extra
    puts $fd $body
    close $fd
}

proc mb::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {[regexp -line {^.*(Error|error:|failed).*$} $text line]} {
        error "ngspice reported: $line (see $log)"
    }
    return $text
}

proc mb::main {} {
    variable params
    variable nets
    variable root
    set root [pwd]
    set dir $::env(SIGNOFF_DIR)

    # one thread an ngspice run, the kit's settings
    set fd [open $dir/.spiceinit w]
    puts $fd "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $fd

    # top wiring on the blocks' nets, from the configured netlist
    set fd [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $fd]
    close $fd
    set ports {
        dcl_bias {ibias ibias nb nb pb pb}
        dcl_ota {vref vref rtop rtop pb pb pg pg}
        dcl_core {pg pg rtop rtop ramp ramp vh vh vlt vlt vl vl}
        dcl_cmp_hi {inp ramp inn vh nb nb out s_n}
        dcl_cmp_lo {inp ramp inn vlt pb pb out r_n}
        dcl_latch {s_n s_n r_n r_n pb pb ramp ramp vl vl clk clk}
        dcl_slope {ramp ramp clk clk pb pb}
    }
    set top [mb::dut $root/benches/model/macro.sp]
    if {[mb::top_extracted $netlist $top] || [mb::has_caps $netlist $top]} {
        set wires [mb::wire_caps $netlist $top $ports $nets]
        set extra "* TOP WIRING (from $top)"
    } else {
        set wires [dict create]
        foreach net $nets { dict set wires $net 0.0 }
        set extra "* TOP WIRING (none: $top is a schematic with no wire loads)"
    }
    foreach net $nets {
        set node [expr {$net eq "s_n" ? "s_hi" : $net}]
        if {[dict get $wires $net] > 0} {
            append extra "\nCwire_$net $node 0 [format %.4g [dict get $wires $net]]"
        }
    }

    # block runs
    cd $dir
    mb::write_deck $root/benches/model/blocks.sp blocks.sp $extra
    set found [mb::figures [mb::ngspice blocks.sp blocks.log] [concat $params charge_ns]]
    foreach p $params {
        if {[dict get $found $p] <= 0} { error "parameter $p not positive: [dict get $found $p]" }
    }

    # the model
    set defs {}
    foreach p $params {
        lappend defs -Pdeclivity_run.[string toupper $p]=[dict get $found $p]
    }
    lappend defs -Pdeclivity_run.VDD=$::env(SIGNOFF_VDD)
    if {[catch {exec iverilog -g2012 -I$root -o model.vvp {*}$defs \
            $root/model/declivity.sv $root/model/declivity_run.sv 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n model.vvp > model.log 2>@1} message]} {
        error "the model's run failed: $message (see model.log)"
    }
    set fd [open model.log]
    set model [mb::figures [read $fd] {model_period_ns model_freq_mhz model_duty_min_pct}]
    close $fd

    # the macro
    mb::write_deck $root/benches/model/macro.sp macro.sp ""
    set macro [mb::figures [mb::ngspice macro.sp macro.log] {period_ns duty_pct}]

    set t_model [dict get $model model_period_ns]
    set t_macro [dict get $macro period_ns]
    foreach p $params { puts "$p = [dict get $found $p]" }
    puts "model_period_ns = $t_model"
    puts "freq_mhz = [dict get $model model_freq_mhz]"
    puts "model_duty_pct = [dict get $model model_duty_min_pct]"
    puts "transistors_period_ns = $t_macro"
    puts "transistors_duty_pct = [dict get $macro duty_pct]"
    puts "period_error_pct = [format %.4f [mb::period_error_pct $t_model $t_macro]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch mb::main message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
