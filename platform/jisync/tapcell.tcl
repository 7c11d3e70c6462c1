# tap cells at the distance the kit's latch-up rules allow
#
# tapcell puts a tap every 2 x distance along a row and offsets the rows
# below and above by half that, so the farthest diffusion of a row lies one
# distance from a tap of its own row. We take the distance from the latch-up
# figure that jisync reads from the kit's Magic technology file, less one tap
# width, because tapcell measures between tap origins and the rule from tap
# edge to diffusion.
source $::env(JISYNC_ROOT)/tcl/rules.tcl
source $::env(JISYNC_ROOT)/tcl/files.tcl

set tap_distance [expr {[jisync::tap_spacing] - [jisync::rule site_width]}]
puts "jisync: tap distance $tap_distance um from LU.2 and LU.3 of the kit"
tapcell \
  -distance $tap_distance \
  -tapcell_master $::env(TAP_CELL_NAME)
