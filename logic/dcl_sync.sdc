current_design dcl_sync

# CLOCKS
# sync is the chip's clock, 3.2 to 5.6 MHz in range and 10 MHz in the fastest abuse case. clk is the
# ramp's clock at up to 10 MHz; it is low for 9 to 13 ns, and the lock state moves on its fall.
create_clock -name sync -period 100 [get_ports sync]
create_clock -name clk -period 100 -waveform {0 91} [get_ports clk]
set_clock_groups -asynchronous -group {sync} -group {clk}
# edges: sync's 2 ns and clk's 1 ns, as 20% to 80% of the swing
set_input_transition 1.2 [get_ports {sync rst_n}]
set_input_transition 0.6 [get_ports {clk armed near_n hi_n}]

# CROSSINGS
# sync to clk: accept, the near sample and the edge parity are read at the clk fall that an accepted
# edge causes, 3 to 5 ns after it. A flop that catches one of them moving has the whole next period,
# 100 ns at least, to resolve before the code register reads it.
# clk to sync: clk high clears accept until armed; the clear releases while armed is low, so no
# sync edge can catch it. sreq is accept through a gate with clk and armed, to the latch.
# armed and near_n into the sync flops: asynchronous. A request caught on armed's rise ends the ramp
# late or not at all, and both are legal cycles.
# rst_n: asserted asynchronously. reload_n holds it until the next clk rise, so the code register
# sees its release a whole clk high time later.
set_false_path -from [get_ports {armed near_n rst_n}]

# OUTPUTS
# The sync edge to clk fall takes at most 5 ns, of which the latch takes 2: sreq must follow sync
# within 2 ns. The code must settle while clk is low, and locked is read by the chip's logic.
set_output_delay -clock sync 98 [get_ports sreq]
set_output_delay -clock clk 2 [get_ports {code[*] locked}]
set_load 0.02 [get_ports sreq]
set_load 0.03 [get_ports {code[*]}]
set_load 0.015 [get_ports locked]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
