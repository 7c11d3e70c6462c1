# routed blocks through ORFS on platform/jisync

namespace eval jisync {
    # the files a routed block leaves in build/block/NAME
    variable block_results {6_final.odb 6_final.gds 6_final.v 6_final.def 6_final.spef 6_final.sdc}
    # ORFS's stages, by the first digit of their steps' names (2_1_floorplan)
    variable flow_stages {1 synth 2 floorplan 3 place 4 cts 5 route 6 finish}
}

proc jisync::block_source {name args} {
    if {![info exists ::jisync::blocks]} {
        set ::jisync::blocks [file join $::jisync::root blocks]
    }
    return [file join $::jisync::blocks $name {*}$args]
}

proc jisync::flow_home {} {
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set flow $::env(FLOW_HOME)
    } else {
        set flow /opt/orfs/flow
    }
    if {![file readable [file join $flow Makefile]]} {
        error "jisync: no ORFS flow at FLOW_HOME=$flow"
    }
    return $flow
}

# Cell names of a Liberty file, or an error when it holds none
proc jisync::liberty_cells {path} {
    set text [join [jisync::read_lines $path "the Liberty"] \n]
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp {^\s*library\s*\(} $text]} {
        error "jisync: $path is not a Liberty library"
    }
    set cells [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text]
    set names {}
    foreach {- cell} $cells {
        lappend names $cell
    }
    if {![llength $names]} {
        error "jisync: $path holds no cell"
    }
    return $names
}

# Cells that a Verilog netlist instantiates from the library
proc jisync::netlist_cells {path} {
    set text [join [jisync::read_lines $path "the block's netlist"] \n]
    if {![regexp {\mmodule\s+\w+} $text] || ![regexp {\mendmodule\M} $text]} {
        error "jisync: $path holds no Verilog module"
    }
    return [lsort -unique [regexp -all -inline {\mjisync__[A-Za-z0-9_]+} $text]]
}

# A GDS stream opens with a HEADER record: length 6, type 0, data type 2.
proc jisync::is_gds {path} {
    if {![file exists $path] || [file size $path] < 6} {
        return 0
    }
    set f [open $path rb]
    set head [read $f 4]
    close $f
    return [expr {$head eq "\x00\x06\x00\x02"}]
}

# Check what the flow reads of ours before it runs: the block's sources,
# the technology LEF, and for every cell it places a LEF macro, a Liberty
# cell and a GDS. Returns the cells of the library that the block must place.
proc jisync::block_inputs {name} {
    set config [jisync::block_source $name config.mk]
    set rtl [jisync::block_source $name $name.v]
    set sdc [jisync::block_source $name $name.sdc]
    foreach path [list $config $rtl $sdc] {
        if {![file exists $path] || [file size $path] == 0} {
            error "jisync: block $name has no [file tail $path], or it is empty ($path)"
        }
    }
    set text [join [jisync::read_lines $config "the block's configuration"] \n]
    if {![regexp -line "^\\s*export\\s+DESIGN_NAME\\s*=\\s*$name\\s*$" $text]} {
        error "jisync: $config does not set DESIGN_NAME = $name"
    }
    set commands 0
    foreach line [jisync::read_lines $sdc "the block's SDC"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            incr commands
        }
    }
    if {!$commands} {
        error "jisync: $sdc holds no constraint"
    }
    set used [jisync::netlist_cells $rtl]

    set tech [jisync::build_dir template jisync_tech.tlef]
    if {![file exists $tech]} {
        error "jisync: no technology LEF $tech; run jisync::template row12 first"
    }
    set site [jisync::rule site_name]
    if {![regexp -line "^\\s*SITE\\s+$site\\s*$" [join [jisync::read_lines $tech "the technology LEF"] \n]]} {
        error "jisync: the technology LEF $tech defines no SITE $site"
    }
    set lef [jisync::build_dir views lef jisync.lef]
    set views_call "run jisync::views CELL for the cells drawn here, or jisync::views for a whole build"
    if {![file exists $lef]} {
        error "jisync: block $name needs the library LEF $lef; $views_call"
    }
    set macros [dict keys [jisync::lef_sizes $lef]]
    set corner tt_025C_1v80
    if {[info exists ::env(JISYNC_CORNER)] && $::env(JISYNC_CORNER) ne ""} {
        set corner $::env(JISYNC_CORNER)
    }
    set lib [jisync::build_dir views lib jisync__$corner.lib]
    if {![file exists $lib]} {
        error "jisync: block $name cannot read the Liberty $lib; $views_call"
    }
    set lib_cells [jisync::liberty_cells $lib]

    set needed [lsort -unique [concat $used [lmap cell $::jisync::library {jisync::full_name $cell}]]]
    foreach full $needed {
        set short [string map {jisync__ ""} $full]
        set ours [expr {$short in $::jisync::library}]
        if {$full ni $macros} {
            error "jisync: block $name needs $full, which $lef does not hold[expr {$ours ? "; $views_call" : ""}]"
        }
        if {$full ni $lib_cells} {
            error "jisync: block $name needs $full, which $lib does not hold[expr {$ours ? "; $views_call" : ""}]"
        }
        set gds [jisync::build_dir gds $full.gds]
        if {![jisync::is_gds $gds]} {
            error "jisync: block $name needs the GDS of $full, and $gds is missing or no GDS stream[expr {$ours ? "; run jisync::draw $short" : ""}]"
        }
    }
    return $needed
}

# block NAME: synthesis, place and route and the merged GDS through ORFS,
# into build/block/NAME, with a line as each stage starts. The folder is
# emptied first, so a run that stops leaves no GDS behind.
proc jisync::block {name} {
    # The name becomes a folder that is emptied, so it may not climb out of build/block.
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "jisync: a block is named by letters, digits and underscores, not '$name'"
    }
    if {![file isdirectory [jisync::block_source $name]]} {
        error "jisync: unknown block '$name' (no folder [jisync::block_source $name])"
    }
    set out [jisync::build_dir block $name]
    file delete -force $out

    # Inside Magic, a library cell with no GDS yet is drawn at its committed
    # widths, so that a user who drew only the cell under study can route.
    if {[jisync::in_magic]} {
        foreach cell $::jisync::library {
            if {![jisync::is_gds [jisync::build_dir gds [jisync::full_name $cell].gds]]} {
                puts "jisync: block $name draws $cell at its committed widths ([jisync::widths_file $cell]), since build/gds has no GDS of it"
                jisync::draw $cell
            }
        }
    }
    jisync::block_inputs $name
    set flow [jisync::flow_home]
    jisync::pdk_root

    file mkdir $out
    set log [file join $out flow.log]
    set config [jisync::block_source $name config.mk]
    set command [list make -f [file join $flow Makefile] DESIGN_CONFIG=$config \
                     WORK_HOME=[file normalize $out] JISYNC_BUILD=[file normalize [jisync::build_dir]] \
                     NUM_CORES=[jisync::cores]]
    if {![jisync::run_flow $name $command $log]} {
        error "jisync: the flow for $name stopped; the last lines of $log:\n[jisync::tail $log 15]"
    }

    set results [file join $out results jisync $name base]
    set written {}
    foreach file $::jisync::block_results {
        set path [file join $results $file]
        if {![file exists $path]} {
            error "jisync: the flow for $name left no $file; see $log"
        }
        file copy -force $path [file join $out $file]
        lappend written [file join $out $file]
    }
    return $written
}

# Run the flow's COMMAND with all its output into LOG, read line by line,
# and print each ORFS stage as its first step starts. Returns 1 when the
# flow ends well.
proc jisync::run_flow {name command log} {
    set output [open $log w]
    set flow [open |[concat $command [list 2>@1]] r]
    set stage ""
    while {[gets $flow line] >= 0} {
        puts $output $line
        set step [jisync::flow_step $line]
        if {$step eq ""} continue
        set digit [string index $step 0]
        if {![dict exists $::jisync::flow_stages $digit] || [dict get $::jisync::flow_stages $digit] eq $stage} continue
        set stage [dict get $::jisync::flow_stages $digit]
        flush $output
        puts "jisync: block $name: $stage ($step), log $log"
        flush stdout
    }
    close $output
    return [expr {![catch {close $flow}]}]
}

# The step that a line of ORFS's make output starts, as make echoes its
# command: flow.sh STEP SCRIPT for OpenROAD, synth.sh SCRIPT LOG for Yosys.
# Any other line gives "".
proc jisync::flow_step {line} {
    if {[regexp {^\S*/scripts/flow\.sh\s+(\d+_\S+)} $line -> step]} {
        return $step
    }
    if {[regexp {^\S*/scripts/synth\.sh\s+\S+\s+\S*/(\d+_[^/\s]+)\.log\s*$} $line -> step]} {
        return $step
    }
    return ""
}

proc jisync::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc jisync::tail {path count} {
    if {[catch {jisync::read_lines $path "the log"} lines]} {
        return ""
    }
    return [join [lrange $lines end-$count end] \n]
}

# clock trees

# What the platform's CTS hook does with each clock of a placed block. A
# clock is a dict of its name, its root net, the net's dont_touch mark, the
# pin or port that drives it, and its loads, each {PIN CLOCK_PIN DONT_TOUCH}.
# Returns one {CLOCK DECISION NET NOTE} a clock, where DECISION is none or
# tree, and fails for a clock that a tree could serve only in part.
proc jisync::clock_tree_plan {clocks} {
    set plan {}
    foreach clock $clocks {
        foreach key {name net dont_touch driver loads} {
            if {![dict exists $clock $key]} {
                error "jisync: a clock given to the CTS plan has no $key: $clock"
            }
        }
        set name [dict get $clock name]
        set net [dict get $clock net]
        set driver [dict get $clock driver]
        set sinks {}
        set fixed {}
        set free {}
        foreach load [dict get $clock loads] {
            lassign $load pin clock_pin dont_touch
            if {$clock_pin} {
                lappend sinks $pin
            }
            if {$dont_touch} {
                lappend fixed $pin
            } else {
                lappend free $pin
            }
        }
        set loads [llength [dict get $clock loads]]
        set others [expr {$loads - [llength $sinks]}]

        if {$loads == 0} {
            set decision none
            set note "clock $name on net $net drives nothing, so it gets no tree"
        } elseif {[dict get $clock dont_touch]} {
            set decision none
            set note "clock $name gets no tree, because its net $net is dont_touch; $driver drives [jisync::clock_loads $sinks $others] directly"
        } elseif {$loads == 1 && [llength $sinks] == 1} {
            set decision none
            set note "clock $name has one sink, [lindex $sinks 0], so it gets no tree; $driver drives it directly"
        } elseif {$others == 0 && [llength $free] == 0} {
            set decision none
            set note "clock $name gets no tree, because its sinks [join $sinks {, }] are dont_touch and a tree would reconnect them; $driver drives them directly"
        } elseif {[llength $fixed]} {
            error "jisync: clock $name on net $net drives the dont_touch [join $fixed {, }] among loads that a tree would serve, and the tree would have to reconnect them; write the clock's buffers by name, or take the mark off"
        } else {
            set decision tree
            set note "clock $name gets a tree from clock_tree_synthesis for its $loads loads on net $net"
        }
        lappend plan [list $name $decision $net "jisync: $note"]
    }
    return $plan
}

proc jisync::clock_loads {sinks others} {
    set named [join $sinks {, }]
    if {$others == 0} {
        return $named
    }
    set pins [expr {$others == 1 ? "pin" : "pins"}]
    if {$named eq ""} {
        return "$others other $pins"
    }
    return "$named and $others other $pins"
}
