proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# SETUP
# Run from the project's root; the work folder is signoff's run folder, else build/logic/tb.
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach source {tests/logic_tb_pkg.sv tests/logic_tb.sv model/declivity.sv logic/dcl_sync.sv} {
    if {![file readable $source]} { fail "missing $source (run from the project's root)" }
}
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work build/logic/tb
}
file mkdir $work

# COMPILE AND RUN
# The whole bench takes seconds; 300 s is a hang.
if {[catch {exec iverilog -g2012 -I. -o $work/logic_tb.vvp tests/logic_tb_pkg.sv model/declivity.sv \
        tests/logic_tb.sv > $work/compile.log 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec timeout 300 vvp -n $work/logic_tb.vvp > $work/logic_tb.log 2>@1} message]} {
    fail "vvp failed or timed out: $message (see $work/logic_tb.log)"
}
set fd [open $work/logic_tb.log]
set log [read $fd]
close $fd

# FIGURES
# The cases and their misses, then the two figures; either figure missing fails the bench.
foreach line [split $log \n] {
    if {[regexp {^(case|FAIL) } $line]} { puts $line }
}
foreach name {failures unknown_after_reset} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $log -> value($name)]} { fail "no $name in the log" }
}
if {![regexp -line {\$finish called} $log]} { fail "the bench did not reach \$finish" }
puts "failures = $value(failures)"
puts "unknown_after_reset = $value(unknown_after_reset)"
