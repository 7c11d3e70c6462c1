# clock-tree synthesis in a block with no clock
#
# ORFS's CTS step always calls clock_tree_synthesis, which sizes its buffers
# from Liberty limits that a block without a clock has no use for. When the
# SDC defines no clock, the call is replaced here by a note, and the step goes
# on to place and repair as usual.
if {[llength [all_clocks]] == 0} {
  rename clock_tree_synthesis jisync_clock_tree_synthesis
  proc clock_tree_synthesis {args} {
    puts "jisync: the design has no clock, so clock-tree synthesis has nothing to build"
  }
}
