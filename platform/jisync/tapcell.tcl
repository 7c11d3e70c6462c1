# tap cells at the distance the kit's latch-up rules allow
#
# tapcell puts a row's first tap one distance, floored to whole sites, from
# the row's start, and staggers the rows so that along each well strip that
# two flipped rows share a tap falls about every distance. The farthest
# diffusion is then at a row's start, one distance plus the tap's own inset
# to its tap diffusion. We take the distance one site under the latch-up
# figure that jisync reads from the kit's Magic technology file, which keeps
# that inside the rule whatever a cell's own inset.
source $::env(JISYNC_ROOT)/tcl/rules.tcl
source $::env(JISYNC_ROOT)/tcl/files.tcl

set tap_distance [jisync::tap_distance]

# A core no wider than one distance would get no tap at all.
set core [[ord::get_db_block] getCoreArea]
set core_width [expr {double([$core dx]) / [[ord::get_db_block] getDbUnitsPerMicron]}]
if {$core_width <= $tap_distance} {
  error "jisync: the core is $core_width um wide, not more than the tap distance $tap_distance um, so tapcell would place no tap"
}

puts "jisync: tap distance $tap_distance um from LU.2 and LU.3 of the kit"
tapcell \
  -distance $tap_distance \
  -tapcell_master $::env(TAP_CELL_NAME)
