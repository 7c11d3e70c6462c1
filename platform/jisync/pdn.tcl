# power grid of the jisync12t row: met1 rails on every row, met4 and met5 straps

source $::env(PLATFORM_DIR)/supplies.tcl

set_voltage_domain -name CORE -power VPWR -ground VGND

# rails and straps
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.60 -pitch 27.20 -offset 13.60
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
