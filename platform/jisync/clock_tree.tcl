# clock-tree synthesis only where a clock needs a tree and may have one
#
# ORFS's CTS step always calls clock_tree_synthesis, which would buffer
# every net it reaches from a clock, the ring's included. Here each
# clock is judged by jisync::clock_tree_plan from its root net and that
# net's loads, every decision goes to the log, and the call is replaced by a
# note or narrowed to the nets that get a tree.
source $::env(JISYNC_ROOT)/tcl/block.tcl

# the root net of a clock, its driver and its loads, as the plan reads them
proc jisync::clock_record {clock} {
  set sources [get_property $clock sources]
  if {[llength $sources] != 1} {
    error "jisync: clock [get_name $clock] has [llength $sources] sources, and the CTS hook reads one"
  }
  set source [get_full_name $sources]
  if {[get_property $sources is_port]} {
    set net [get_nets $source]
    set driver "port $source"
  } else {
    set net [get_nets -of_objects [get_pins $source]]
    set driver $source
  }
  set block [ord::get_db_block]
  set loads {}
  foreach pin [get_pins -quiet -of_objects $net -filter "direction==input"] {
    set iterm [$block findITerm [get_full_name $pin]]
    lappend loads [list [get_full_name $pin] [get_property [$pin liberty_port] is_clock] \
                       [[$iterm getInst] isDoNotTouch]]
  }
  return [dict create name [get_name $clock] net [get_full_name $net] \
              dont_touch [[$block findNet [get_full_name $net]] isDoNotTouch] \
              driver $driver loads $loads]
}

set jisync_clocks {}
foreach clock [all_clocks] {
  lappend jisync_clocks [jisync::clock_record $clock]
}
set jisync_tree_nets {}
foreach entry [jisync::clock_tree_plan $jisync_clocks] {
  lassign $entry name decision net note
  puts $note
  if {$decision eq "tree"} {
    lappend jisync_tree_nets $net
  }
}

rename clock_tree_synthesis jisync_clock_tree_synthesis
if {[llength $jisync_clocks] == 0} {
  proc clock_tree_synthesis {args} {
    puts "jisync: the design has no clock, so clock-tree synthesis has nothing to build"
  }
} elseif {[llength $jisync_tree_nets] == 0} {
  proc clock_tree_synthesis {args} {
    puts "jisync: no clock gets a tree, so clock_tree_synthesis is not run"
  }
} else {
  proc clock_tree_synthesis {args} {
    jisync_clock_tree_synthesis {*}$args -clk_nets [join $::jisync_tree_nets]
  }
}
