# ringcount: the ring, its divider's first flop and the synchroniser into clk
set_load 0.005 [all_outputs]

# The kit's own slew limit (default_max_transition of sky130_fd_sc_hd). Our
# Liberty states no limit yet, and with none the report of the worst slew
# check divides by an unset value, which stopped the flow at random.
set_max_transition 1.5 [current_design]

# clocks
set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]

# The ring clock is rooted where the loop is broken below, at ring_inv30's
# output, so it reaches the divider's flop over ring_n00 alone. Its period
# is chosen short, so that the ring's paths are timed with margin. The ring's
# own period is simulated at the CI corners only (doc/design.rst, section
# Ring frequency).
create_clock -name ring -period 1.6 [get_pins ring_inv30/Y]

# Bit 0 of the divider crosses into clk only through sync2, and the ring runs
# free of clk, so no path between the two is timed.
set_clock_groups -asynchronous -group [get_clocks ring] -group [get_clocks clk]

# rst_n and div_sync belong to clk, with half its period outside the block.
# The release of rst_n at the divider's flop falls in the ring's domain and
# is left untimed by the group above.
set_input_delay [expr {$clk_period / 2}] -clock clk [get_ports rst_n]
set_output_delay [expr {$clk_period / 2}] -clock clk [get_ports div_sync]

# The ring is a combinational loop. Breaking it at its last stage gives every
# tool the same acyclic timing graph, where STA would otherwise pick a break
# of its own.
set_disable_timing -from A -to Y [get_cells ring_inv30]
