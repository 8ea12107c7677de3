# n copies of one cycle
proc cycles {n args} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $args }
    return $l
}

set meas_cases {}

# OSC
# a clean sawtooth of 250 ns with 6 ns of reset, straight ramp from 0.2 to 1.0 V
lappend meas_cases osc_straight [dict create bench osc expect pass idd_ua 64 \
    sets [list none [cycles 7 t_ns 250 low_ns 6]]]

# a bowed ramp (bow 0.04), a dip of 3 mV after clk rises and a 30 mV bounce of vl
lappend meas_cases osc_bowed [dict create bench osc expect pass idd_ua 120 \
    sets [list none [cycles 7 t_ns 200 low_ns 9 bow 0.04 dip_mv 3 bounce_mv 30 vlo 0.21 vhi 1.02]]]

# the three measured cycles differ, worst last, then worst first (the worst must be found either way)
lappend meas_cases osc_worst_last [dict create bench osc expect pass \
    sets [list none [list \
        {t_ns 250 low_ns 5 bow 0.01 dip_mv 0.5 bounce_mv 20} \
        {t_ns 260 low_ns 7 bow 0.02 dip_mv 1 bounce_mv 25} \
        {t_ns 270 low_ns 12 bow -0.05 dip_mv 4 bounce_mv 40 vlo 0.19 vhi 1.05} \
        {t_ns 250 low_ns 5} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5}]]]
lappend meas_cases osc_worst_first [dict create bench osc expect pass \
    sets [list none [list \
        {t_ns 270 low_ns 12 bow -0.05 dip_mv 4 bounce_mv 40 vlo 0.19 vhi 1.05} \
        {t_ns 260 low_ns 7 bow 0.02 dip_mv 1 bounce_mv 25} \
        {t_ns 250 low_ns 5 bow 0.01 dip_mv 0.5 bounce_mv 20} \
        {t_ns 250 low_ns 5} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5}]]]

# a ramp whose slope starts 18% low (bow -0.2), as vl's recovery made it with a small C_vl
lappend meas_cases osc_slow_start [dict create bench osc expect pass \
    sets [list none [cycles 7 t_ns 250 low_ns 6 bow -0.2]]]

# a slow macro (2.08 MHz): four rising edges only in the longer second run
lappend meas_cases osc_slow_macro [dict create bench osc expect pass \
    sets [list none [cycles 7 t_ns 480 low_ns 10]]]

# garbled: only three rising edges in the run (no fourth to end the third period)
lappend meas_cases osc_three_edges [dict create bench osc expect fail figure freq_mhz \
    sets [list none [cycles 3 t_ns 250 low_ns 6]]]
# garbled: clk never rises
lappend meas_cases osc_no_clk [dict create bench osc expect fail figure freq_mhz \
    sets [list none [cycles 7 t_ns 250 low_ns 250]]]

# SUPPLY
# 4.00 MHz at 1.62 V and 3.88 MHz at 1.98 V (a fall of 3.0%), then the same pair the other
# way round (a rise of 3.09%); both must print a positive change above 1.5
lappend meas_cases supply_fall [dict create bench supply expect pass \
    sets [list 1.62 [cycles 7 t_ns 250 low_ns 6] 1.98 [cycles 7 t_ns [expr {1e3/3.88}] low_ns 5]]]
lappend meas_cases supply_rise [dict create bench supply expect pass \
    sets [list 1.62 [cycles 7 t_ns [expr {1e3/3.88}] low_ns 7] 1.98 [cycles 7 t_ns 250 low_ns 4]]]
# clk-low times that differ within the three cycles (longest last at one supply, first at the other)
lappend meas_cases supply_low_order [dict create bench supply expect pass \
    sets [list 1.62 [list {t_ns 250 low_ns 5} {t_ns 250 low_ns 6} {t_ns 250 low_ns 9} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5} {t_ns 250 low_ns 5}] \
               1.98 [list {t_ns 252 low_ns 8} {t_ns 252 low_ns 6} {t_ns 252 low_ns 4} {t_ns 252 low_ns 4} {t_ns 252 low_ns 4} {t_ns 252 low_ns 4} {t_ns 252 low_ns 4}]]]
# the latch's order at the reset's end, unequal over the cycles (worst last at 1.62 V, first at
# 1.98 V), with s_n still low at r_n's fall in one cycle at 1.98 V (the both-low case)
lappend meas_cases supply_latch_order [dict create bench supply expect pass \
    sets [list 1.62 [list {t_ns 250 low_ns 6 q_ns 0.2} {t_ns 250 low_ns 6 q_ns 0.4} {t_ns 250 low_ns 6 q_ns 0.9} {t_ns 250 low_ns 6} {t_ns 250 low_ns 6} {t_ns 250 low_ns 6} {t_ns 250 low_ns 6}] \
               1.98 [list {t_ns 250 low_ns 6 q_ns 0.7 sn_low_ns 8} {t_ns 250 low_ns 6 q_ns 0.5} {t_ns 250 low_ns 6 q_ns 0.1} {t_ns 250 low_ns 6} {t_ns 250 low_ns 6} {t_ns 250 low_ns 6} {t_ns 250 low_ns 6}]]]
# garbled: no clk at 1.98 V
lappend meas_cases supply_no_clk_hi [dict create bench supply expect fail figure fchange_pct \
    sets [list 1.62 [cycles 7 t_ns 250 low_ns 6] 1.98 [cycles 7 t_ns 250 low_ns 250]]]

# DRIFT
# falling with temperature, rising with it, and highest in the middle
lappend meas_cases drift_falling [dict create bench drift expect pass \
    sets [list -40 [cycles 7 t_ns [expr {1e3/4.1}] low_ns 6] 27 [cycles 7 t_ns 250 low_ns 6] 125 [cycles 7 t_ns [expr {1e3/3.7}] low_ns 6]]]
lappend meas_cases drift_rising [dict create bench drift expect pass \
    sets [list -40 [cycles 7 t_ns [expr {1e3/3.7}] low_ns 6] 27 [cycles 7 t_ns 250 low_ns 6] 125 [cycles 7 t_ns [expr {1e3/4.1}] low_ns 6]]]
lappend meas_cases drift_middle_high [dict create bench drift expect pass \
    sets [list -40 [cycles 7 t_ns 250 low_ns 6] 27 [cycles 7 t_ns [expr {1e3/4.2}] low_ns 6] 125 [cycles 7 t_ns [expr {1e3/3.9}] low_ns 6]]]
# garbled: no clk at 125 C
lappend meas_cases drift_no_clk_hot [dict create bench drift expect fail figure drift_pct \
    sets [list -40 [cycles 7 t_ns 250 low_ns 6] 27 [cycles 7 t_ns 250 low_ns 6] 125 [cycles 7 t_ns 250 low_ns 250]]]
