source [file join [pwd] model model_bench.tcl]

set failures 0
set checks 0

proc check {name got want {tol 1e-9}} {
    global failures checks
    incr checks
    if {![string is double -strict $got] || abs($got - $want) > $tol * max(1.0, abs($want))} {
        puts "FAIL $name: got $got, want $want"
        incr failures
    }
}

proc check_error {name script pattern} {
    global failures checks
    incr checks
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: no error"
        incr failures
    } elseif {![string match $pattern $message]} {
        puts "FAIL $name: error '$message', want '$pattern'"
        incr failures
    }
}

# PERIOD ERROR
# a magnitude over the transistors' period, whichever runs fast
check "model slow"  [mb::period_error_pct 255.0 250.0] 2.0
check "model fast"  [mb::period_error_pct 245.0 250.0] 2.0
check "order 1"     [mb::period_error_pct 250.0 255.0] [expr {500.0 / 255.0}]
check "order 2"     [mb::period_error_pct 100.0 200.0] 50.0
check "order 3"     [mb::period_error_pct 200.0 100.0] 100.0
check "equal"       [mb::period_error_pct 253.53 253.53] 0.0
check_error "empty period"    {mb::period_error_pct "" 250} "period not a positive number*"
check_error "garbled period"  {mb::period_error_pct 250 25o} "period not a positive number*"
check_error "zero period"     {mb::period_error_pct 250 0} "period not a positive number*"
check_error "negative period" {mb::period_error_pct -250 250} "period not a positive number*"

# FIGURES
set log "Circuit: model_blocks\nslope = 0.0034419\nnote: x = y\nt_hi = 10.2285\n  tau = 9.3e-2  \n"
set f [mb::figures $log {slope t_hi tau}]
check "slope"  [dict get $f slope] 0.0034419
check "t_hi"   [dict get $f t_hi] 10.2285
check "tau"    [dict get $f tau] 0.093
check_error "missing figure" {mb::figures $log {slope t_lo}} "figure t_lo missing"
check_error "garbled figure" {mb::figures "t_hi = 10.2x" {t_hi}} "figure t_hi is not a number*"
check_error "nan figure"     {mb::figures "t_hi = nan" {t_hi}} "figure t_hi is not a number*"
check_error "twice"          {mb::figures "t_hi = 1\nt_hi = 2" {t_hi}} "figure t_hi printed twice"
check_error "empty log"      {mb::figures "" {t_hi}} "figure t_hi missing"

# SPICE NUMBERS
check "femto"  [mb::spice_number 1.5f] 1.5e-15 1e-12
check "farad"  [mb::spice_number 2fF] 2e-15 1e-12
check "meg"    [mb::spice_number 2meg] 2e6
check "milli"  [mb::spice_number 3m] 3e-3
check "plain"  [mb::spice_number 3e-15] 3e-15
check_error "word" {mb::spice_number abc} "not a SPICE number*"

# TOP WIRING
# ramp: 10 fF to vss and 4 fF to vh in the flat top, 4 fF in the leaf; vh: 3 fF to vss as well
set netlist {
.subckt leaf vdd vss a b
C0 a vss 4f
C1 b vss 2e-15
.ends leaf
.subckt top vdd vss ramp vh
C0 ramp vss 10f
C1 ramp vh 4f
C2 vh vss 3e-15
.ends top
}
set w [mb::wire_caps $netlist top {leaf {a ramp b vh}} {ramp vh vl}]
check "ramp wiring" [dict get $w ramp] 10e-15 1e-9
check "vh wiring"   [dict get $w vh] 5e-15 1e-9
check "vl wiring"   [dict get $w vl] 0.0
check_error "no top" {mb::wire_caps $netlist other {} {ramp}} "no parasitic capacitors of other on ramp"

# VIEW OF THE TOP
check "extracted top" [mb::top_extracted "* top, extracted by Magic\n.subckt top a\n.ends top" top] 1
check "schematic top" [mb::top_extracted "* top\n.subckt top a\n.ends top" top] 0
check "other cell"    [mb::top_extracted "* leaf, extracted by Magic\n.subckt top a\n.ends top" top] 0
check "caps in top"   [mb::has_caps $netlist top] 1
check "caps in leaf"  [mb::has_caps $netlist leaf] 1
check "no caps"       [mb::has_caps ".subckt top a\nX1 a b cell\n.ends top" top] 0
check "no such cell"  [mb::has_caps $netlist other] 0

puts "model_bench_test: $checks checks, $failures failed"
exit [expr {$failures > 0}]
