source [file join [pwd] model model_bench.tcl]

set root [pwd]
set outdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/tests"}]
file mkdir $outdir
if {[auto_execok ngspice] eq ""} {
    puts "model_blocks_test: ngspice not found"
    exit 1
}

# the model bench's deck on the stand-ins of tests/cases/model_stubs.spice, with no kit
proc stub_deck {out stubs} {
    global root
    set fd [open $root/benches/model/blocks.sp]
    set lines [split [read $fd] \n]
    close $fd
    set fd [open $out w]
    puts $fd [lindex $lines 0]
    puts $fd ".param vdd=1.8"
    puts $fd $stubs
    foreach line [lrange $lines 1 end] {
        if {$line eq ".include benches/fixture.spice"} {
            set line ".include $root/tests/cases/fixture_stub.spice"
        }
        puts $fd $line
    }
    close $fd
}

set fd [open $root/tests/cases/model_stubs.spice]
set stubs [read $fd]
close $fd
set fd [open $outdir/.spiceinit w]
puts $fd "set num_threads=1\nset ngbehavior=hsa"
close $fd

set failures 0
set checks 0

# KNOWN ANSWERS
# slope 100 uA into 30 pF + 50 fF; switch 10 ohm (TAU 0.3005 ns, 1 mV left on C, so the line back
# to vl starts 0.30 ns early); q 1 ns RC (crosses at ln 2 ns), clk 0.5 ns RC after q
set ln2 [expr {log(2.0)}]
set s [expr {100e-6 / 30.05e-12 * 1e-9}]
set want [dict create \
    slope    [list $s 0.01] \
    vh       {1.0 0.002} \
    vlt      {0.27 0.002} \
    vl       {0.2 0.002} \
    t_hi     {7.0 0.03} \
    t_hi_rec {7.0 0.03} \
    t_lo     {4.0 0.03} \
    t_lo_rec {4.0 0.03} \
    tau      {0.3005 0.05} \
    t_set    [list $ln2 0.05] \
    t_rst    [list [expr {$ln2 - 1e-3 / $s}] 0.1] \
    t_clk_f  [list [expr {1.5 * $ln2}] 0.05] \
    t_clk_r  [list [expr {1.5 * $ln2}] 0.05]]

cd $outdir
stub_deck model_blocks_stub.sp $stubs
if {[catch {
    set got [mb::figures [mb::ngspice model_blocks_stub.sp model_blocks_stub.log] $mb::params]
} message]} {
    puts "FAIL stand-ins: $message"
    incr failures
    set got {}
}
dict for {name w} $want {
    incr checks
    lassign $w value tol
    if {![dict exists $got $name]} continue
    set g [dict get $got $name]
    if {abs($g - $value) > $tol * abs($value)} {
        puts "FAIL $name: got $g, want $value within [expr {100 * $tol}] %"
        incr failures
    }
}

# MISSING EDGE
# a cmp_hi that never fires: no parameter may come out
incr checks
stub_deck model_blocks_dead.sp [string map {"out td=7n" "out td=5u"} $stubs]
if {![catch {mb::figures [mb::ngspice model_blocks_dead.sp model_blocks_dead.log] $mb::params} message]} {
    puts "FAIL dead cmp_hi: parameters printed"
    incr failures
}

puts "model_blocks_test: $checks checks, $failures failed"
exit [expr {$failures > 0}]
