# instances and nets a block keeps exactly as written
#
# A block names them in JISYNC_DONT_TOUCH (instance patterns) and
# JISYNC_DONT_TOUCH_NETS (net patterns). The marks are stored in the
# database, so buffering, resizing, tie repair and clock-tree synthesis leave
# them alone in every later step. global_connect skips an instance marked
# dont_touch, so the supplies are connected first.
source $::env(PLATFORM_DIR)/supplies.tcl

foreach variable {JISYNC_DONT_TOUCH JISYNC_DONT_TOUCH_NETS} {
  if {![info exists ::env($variable)]} {
    continue
  }
  foreach pattern $::env($variable) {
    if {$variable eq "JISYNC_DONT_TOUCH"} {
      set objects [get_cells $pattern]
    } else {
      set objects [get_nets $pattern]
    }
    if {[llength $objects] == 0} {
      error "jisync: $variable pattern '$pattern' matches nothing in the design"
    }
    set_dont_touch $objects
    puts "jisync: dont_touch on [llength $objects] of '$pattern'"
  }
}
