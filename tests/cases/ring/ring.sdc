###############################################################################
# Created by write_sdc
###############################################################################
current_design ringcount
set_load -pin_load 0.0050 [get_ports {present}]
set_load -pin_load 0.0050 [get_ports {ring_div}]
