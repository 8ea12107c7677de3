proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "missing report $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# one integer metric of an ORFS json log
proc metric {path key} {
    set text [read_text $path]
    if {![regexp "\"[string map {: \\:} $key]\":\\s*(-?\[0-9\]+)\\s*\[,\}\]" $text -> value]} {
        fail "no integer $key in $path"
    }
    return $value
}

# SETUP
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name is not set" }
}
set root [pwd]
set config [file join $root logic config.mk]
if {![file readable $config]} { fail "run from the project's root ($config not found)" }
# under signoff, the run's own folder; else build/logic/flow
if {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)/flow]
} else {
    set work [file normalize build/logic/flow]
}
file delete -force $work
file mkdir $work

# FLOW
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
        > $work/flow.log 2>@1} message]} {
    puts stderr [join [lrange [split [read_text $work/flow.log] \n] end-20 end] \n]
    fail "the flow failed (see $work/flow.log)"
}
set results $work/results/sky130hd/dcl_sync/base
set logs $work/logs/sky130hd/dcl_sync/base
set reports $work/reports/sky130hd/dcl_sync/base
foreach product {6_final.odb 6_final.gds 6_final.sdc 6_final.spef 6_final.v 1_2_yosys.v} {
    if {![file exists $results/$product]} { fail "the flow left no $product" }
}

# VIOLATIONS
# The detailed router's last DRC count and the antenna check after routing.
set drc [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
set drc_report [read_text $reports/5_route_drc.rpt]
if {$drc == 0 && [string trim $drc_report] ne ""} { fail "5_route_drc.rpt lists violations that the log does not count" }

# SLACK AT EACH CORNER
# The flow's finish report gives the worst path over both corners; the final database is read
# again with each corner's Liberty to give each corner's own worst slack over every path group.
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set fd [open $work/corner_slack.tcl w]
puts $fd "define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock \[all_clocks\]
foreach corner {slow fast} {
    foreach delay {max min} {
        puts \"== \$corner \$delay\"
        report_checks -path_delay \$delay -scenes \$corner -format slack_only
    }
}
exit"
close $fd
if {[catch {exec openroad -no_init -no_splash -exit $work/corner_slack.tcl \
        > $reports/6_corner_slack.rpt 2>@1} message]} {
    fail "the corner timing run failed: $message"
}
set section ""
foreach line [split [read_text $reports/6_corner_slack.rpt] \n] {
    if {[regexp {^== (slow|fast) (max|min)$} $line -> corner delay]} {
        set section $corner,$delay
        continue
    }
    if {$section eq "" || ![regexp {^(\S+)\s+(-?[0-9.]+)$} $line -> group value]} continue
    if {![string is double -strict $value]} { fail "unparsed slack line: $line" }
    lappend slack($section) $value
}
foreach corner {slow fast} {
    foreach delay {max min} {
        if {![info exists slack($corner,$delay)]} { fail "no $delay slack at the $corner corner" }
    }
}

# CELLS
# Instances of the routed netlist less tap and fill cells.
set cells 0
foreach {-> master} [regexp -all -inline -line {^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(} \
        [read_text $results/6_final.v]] {
    if {![regexp {tapvpwrvgnd|__fill_|__decap_} $master]} { incr cells }
}
if {$cells == 0} { fail "no cells in 6_final.v" }

puts "violations = [expr {$drc + $antenna}]"
puts "setup_slack_slow_ns = [tcl::mathfunc::min {*}$slack(slow,max)]"
puts "hold_slack_slow_ns = [tcl::mathfunc::min {*}$slack(slow,min)]"
puts "setup_slack_fast_ns = [tcl::mathfunc::min {*}$slack(fast,max)]"
puts "hold_slack_fast_ns = [tcl::mathfunc::min {*}$slack(fast,min)]"
puts "cells = $cells"
