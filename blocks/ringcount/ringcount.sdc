# ringcount, first part: no clock yet
set_load 0.005 [all_outputs]

# The kit's own slew limit (default_max_transition of sky130_fd_sc_hd). Our
# Liberty states no limit yet, and with none the report of the worst slew
# check divides by an unset value, which stopped the flow at random.
set_max_transition 1.5 [current_design]

# The ring is a combinational loop. Breaking it at its last stage gives every
# tool the same acyclic timing graph, where STA would otherwise pick a break
# of its own.
set_disable_timing -from A -to Y [get_cells ring_inv30]
