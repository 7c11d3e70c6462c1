# inputs of the routed block, checked before ORFS runs

# A build folder with a technology LEF, and a LEF macro, a Liberty cell and a
# GDS for every cell of the library, as the flow would find them
proc block_build {} {
    set dir [fresh_build]
    set lef "VERSION 5.7 ;\n"
    set lib "/* block test case */\nlibrary (\"jisync__tt_025C_1v80\") \{\n"
    foreach name $::jisync::library {
        set full [jisync::full_name $name]
        append lef "MACRO $full\n  SIZE 1.380 BY 4.080 ;\nEND $full\n"
        append lib "    cell (\"$full\") \{\n        area : 5.6304;\n    \}\n"
        file mkdir [file join $dir gds]
        jisync::write_file [file join $dir gds $full.gds] [gds_stand_in]
    }
    append lib "\}\n"
    jisync::write_file [file join $dir views lef jisync.lef] "${lef}END LIBRARY\n"
    jisync::write_file [file join $dir views lib jisync__tt_025C_1v80.lib] $lib
    jisync::write_file [file join $dir template jisync_tech.tlef] "VERSION 5.7 ;\nSITE jisync12t\n  CLASS CORE ;\nEND jisync12t\n"
    return $dir
}

# A GDS HEADER record and a few bytes, which is all the check reads
proc gds_stand_in {} {
    return "[binary format SSS 6 2 600]stand-in"
}

# A copy of the block's sources that a case may damage
proc block_sources {} {
    set dir [file join [tcltest::configure -tmpdir] blocks[incr ::block_count]]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::jisync_root blocks ringcount] [file join $dir ringcount]
    set ::jisync::blocks $dir
    return $dir
}

proc restore_blocks {} {
    set ::jisync::blocks [file join $::jisync::root blocks]
}

# A GDS left from an earlier run, which a failed run must not leave behind
proc stale_gds {dir} {
    return [jisync::write_file [file join $dir block ringcount 6_final.gds] "earlier run\n"]
}

test block-inputs {a complete build holds the cells the RTL names and every other cell of the library} -setup {
    block_build
} -body {
    set needed [jisync::block_inputs ringcount]
    set library [lmap name $::jisync::library {jisync::full_name $name}]
    list [expr {[lsort $needed] eq [lsort -unique [concat $library jisync__inv_1 jisync__buf_2 jisync__conb_1]]}] \
        [lsearch -inline $needed jisync__tapvpwrvgnd_1]
} -cleanup {
    restore_build
} -result {1 jisync__tapvpwrvgnd_1}

test block-unknown {an unknown block fails} -body {
    jisync::block nokit_block
} -returnCodes error -match glob -result "*unknown block 'nokit_block'*"

test block-name-climbs {a block name with a path in it fails and empties nothing} -setup {
    set dir [block_build]
    set keep [jisync::write_file [file join $dir block keep.txt] "kept\n"]
} -body {
    list [catch {jisync::block ringcount/..} message] [string match "*letters, digits and underscores*" $message] [file exists $keep]
} -cleanup {
    restore_build
} -result {1 1 1}

test block-no-netlist {a block without its RTL netlist fails and leaves no GDS} -setup {
    set dir [block_build]
    set stale [stale_gds $dir]
    file delete [file join [block_sources] ringcount ringcount.v]
} -body {
    list [catch {jisync::block ringcount} message] [string match "*has no ringcount.v*" $message] [file exists $stale]
} -cleanup {
    restore_build
    restore_blocks
} -result {1 1 0}

test block-garbled-netlist {an RTL file with no module fails} -setup {
    block_build
    set sources [block_sources]
    jisync::write_file [file join $sources ringcount ringcount.v] "jisync__inv_1 ring_inv00 (.A(a), .Y(b));\n"
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
    restore_blocks
} -returnCodes error -match glob -result "*holds no Verilog module*"

test block-no-cell-gds {a cell without its GDS fails, names the cell and leaves no GDS} -setup {
    set dir [block_build]
    set stale [stale_gds $dir]
    file delete [file join $dir gds jisync__inv_1.gds]
} -body {
    list [catch {jisync::block ringcount} message] [string match "*GDS of jisync__inv_1*" $message] [file exists $stale]
} -cleanup {
    restore_build
} -result {1 1 0}

test block-empty-cell-gds {an empty GDS counts as none} -setup {
    set dir [block_build]
    jisync::write_file [file join $dir gds jisync__buf_2.gds] ""
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*GDS of jisync__buf_2*missing or no GDS stream*"

test block-text-cell-gds {a text file in place of a GDS fails} -setup {
    set dir [block_build]
    jisync::write_file [file join $dir gds jisync__conb_1.gds] "stand-in for a GDS\n"
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*GDS of jisync__conb_1*no GDS stream*"

test block-real-gds-header {the header the check looks for is the one Magic writes} -body {
    set path [file join $::jisync_root build gds jisync__inv_1.gds]
    if {![file exists $path]} {
        error "no $path; run make library first"
    }
    jisync::is_gds $path
} -result 1

test block-empty-sdc {an empty SDC fails before the flow} -setup {
    block_build
    set sources [block_sources]
    jisync::write_file [file join $sources ringcount ringcount.sdc] ""
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
    restore_blocks
} -returnCodes error -match glob -result "*has no ringcount.sdc, or it is empty*"

test block-comment-sdc {an SDC of comments alone fails} -setup {
    block_build
    set sources [block_sources]
    jisync::write_file [file join $sources ringcount ringcount.sdc] "# nothing yet\n\n"
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
    restore_blocks
} -returnCodes error -match glob -result "*holds no constraint*"

test block-empty-config {an empty config.mk fails} -setup {
    block_build
    set sources [block_sources]
    jisync::write_file [file join $sources ringcount config.mk] ""
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
    restore_blocks
} -returnCodes error -match glob -result "*has no config.mk, or it is empty*"

test block-config-other-design {a config.mk for another design fails} -setup {
    block_build
    set sources [block_sources]
    set path [file join $sources ringcount config.mk]
    set text [join [jisync::read_lines $path config] \n]
    regsub {DESIGN_NAME = ringcount} $text {DESIGN_NAME = other} text
    jisync::write_file $path $text
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
    restore_blocks
} -returnCodes error -match glob -result "*does not set DESIGN_NAME = ringcount*"

test block-lef-without-site {a technology LEF without our SITE fails} -setup {
    set dir [block_build]
    jisync::write_file [file join $dir template jisync_tech.tlef] "VERSION 5.7 ;\nSITE unithd\nEND unithd\n"
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*defines no SITE jisync12t*"

test block-corner-liberty {the Liberty checked is the corner's that the platform reads} -setup {
    set dir [block_build]
    set ::env(JISYNC_CORNER) ss_125C_1v60
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    unset ::env(JISYNC_CORNER)
    restore_build
} -returnCodes error -match glob -result "*cannot read the Liberty*jisync__ss_125C_1v60.lib*"

test block-empty-liberty {an empty Liberty fails and leaves no GDS} -setup {
    set dir [block_build]
    set stale [stale_gds $dir]
    jisync::write_file [file join $dir views lib jisync__tt_025C_1v80.lib] ""
} -body {
    list [catch {jisync::block ringcount} message] [string match "*is not a Liberty library*" $message] [file exists $stale]
} -cleanup {
    restore_build
} -result {1 1 0}

test block-liberty-without-cells {a Liberty that holds no cell fails} -setup {
    set dir [block_build]
    jisync::write_file [file join $dir views lib jisync__tt_025C_1v80.lib] "library (\"jisync__tt_025C_1v80\") \{\n\}\n"
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*holds no cell*"

test block-liberty-missing-cell {a Liberty without a cell the block uses fails} -setup {
    set dir [block_build]
    set path [file join $dir views lib jisync__tt_025C_1v80.lib]
    set text [join [jisync::read_lines $path lib] \n]
    regsub {cell \("jisync__conb_1"\)} $text {cell ("jisync__other_1")} text
    jisync::write_file $path $text
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*needs jisync__conb_1, which*.lib does not hold*"

test block-lef-missing-macro {a LEF without a cell the block uses fails} -setup {
    set dir [block_build]
    set path [file join $dir views lef jisync.lef]
    set text [join [jisync::read_lines $path lef] \n]
    regsub -all {jisync__buf_2} $text {jisync__other_2} text
    jisync::write_file $path $text
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*needs jisync__buf_2, which*.lef does not hold*"

test block-unknown-cell {an RTL that instantiates a cell not drawn fails} -setup {
    block_build
    set sources [block_sources]
    set path [file join $sources ringcount ringcount.v]
    set text [join [jisync::read_lines $path rtl] \n]
    regsub {jisync__buf_2 ring_buf} $text {jisync__nokit_9 ring_buf} text
    jisync::write_file $path $text
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
    restore_blocks
} -returnCodes error -match glob -result "*needs jisync__nokit_9*"

test block-no-technology-lef {a build without the technology LEF fails} -setup {
    set dir [block_build]
    file delete [file join $dir template jisync_tech.tlef]
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*no technology LEF*"

test block-no-flow {a machine without ORFS fails before the flow and leaves no GDS} -setup {
    set dir [block_build]
    set stale [stale_gds $dir]
    # an empty FLOW_HOME means the default folder, as an unset one does
    set saved [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set ::env(FLOW_HOME) [file join [tcltest::configure -tmpdir] nokit_flow]
} -body {
    list [catch {jisync::block ringcount} message] [string match "*no ORFS flow*" $message] [file exists $stale]
} -cleanup {
    set ::env(FLOW_HOME) $saved
    restore_build
} -result {1 1 0}

# block before views

test block-before-views {a build with the template and a drawn cell but no views names the views call} -setup {
    set dir [block_build]
    file delete -force [file join $dir views]
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*block ringcount needs the library LEF *views/lef/jisync.lef; run jisync::views CELL for the cells drawn here, or jisync::views for a whole build"

test block-before-liberty {a build with the LEF but no Liberty names the views call} -setup {
    set dir [block_build]
    file delete [file join $dir views lib jisync__tt_025C_1v80.lib]
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*block ringcount cannot read the Liberty *jisync__tt_025C_1v80.lib; run jisync::views CELL*"

test block-undrawn-cell {a cell of the library without its GDS names the draw call} -setup {
    set dir [block_build]
    file delete [file join $dir gds jisync__buf_2.gds]
} -body {
    jisync::block_inputs ringcount
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*needs the GDS of jisync__buf_2, and *jisync__buf_2.gds is missing or no GDS stream; run jisync::draw buf_2"

# the flow's stages, through a stand-in of ORFS's Makefile in tests/cases/flow

proc stand_in_flow {} {
    set ::saved_flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set ::env(FLOW_HOME) [file join $::cases flow]
}

proc restore_flow {} {
    set ::env(FLOW_HOME) $::saved_flow
    unset -nocomplain ::env(STAND_IN_FAIL)
}

test block-stages {each stage of the flow is printed as its first step starts, naming the log, and the log keeps every line} -setup {
    set dir [block_build]
    stand_in_flow
} -body {
    set written [jisync::block ringcount]
    set log [jisync::read_lines [file join $dir block ringcount flow.log] "the flow's log"]
    list [llength $written] [llength [lsearch -all $log "Running *.tcl, stage *"]] [llength [lsearch -all $log "Yosys stand-in running *"]]
} -cleanup {
    restore_flow
    restore_build
} -match glob -output [join [lmap {stage step} {synth 1_2_yosys floorplan 2_1_floorplan place 3_3_place_gp cts 4_1_cts route 5_2_route finish 6_report} {
    string cat "jisync: block ringcount: $stage ($step), log */block/ringcount/flow.log\n"
}] ""] -result {6 7 1}

test block-stage-fails {a step that fails stops the block after its stage's line, and the error shows the log's last lines with the step's own error} -setup {
    set dir [block_build]
    stand_in_flow
    set ::env(STAND_IN_FAIL) 3_3_place_gp
} -body {
    list [catch {jisync::block ringcount} message] [string match "*the flow for ringcount stopped; the last lines of *flow.log:*stand-in step 3_3_place_gp failed*" $message] \
        [file exists [file join $dir block ringcount 6_final.gds]]
} -cleanup {
    restore_flow
    restore_build
} -match glob -output "jisync: block ringcount: synth *\njisync: block ringcount: floorplan *\njisync: block ringcount: place (3_3_place_gp), log *flow.log\n" -result {1 1 0}

test block-flow-steps {the steps of a real ORFS log, as make echoes them} -body {
    lmap line {
        "/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth_canonicalize.tcl /w/build/block/ringcount/logs/jisync/ringcount/base/1_1_yosys_canonicalize.log"
        "/opt/orfs/flow/scripts/flow.sh 2_1_floorplan floorplan"
        "Running floorplan.tcl, stage 2_1_floorplan"
        "cp /w/results/jisync/ringcount/base/2_4_floorplan_pdn.odb /w/results/jisync/ringcount/base/2_floorplan.odb"
        "/opt/orfs/flow/scripts/flow.sh 6_report final_report"
    } {
        jisync::flow_step $line
    }
} -result {1_1_yosys_canonicalize 2_1_floorplan {} {} 6_report}

test block-ring-in-rtl {the RTL writes 31 jisync__inv_1 of the ring by name} -body {
    set text [join [jisync::read_lines [file join $::jisync_root blocks ringcount ringcount.v] rtl] \n]
    llength [regexp -all -inline {jisync__inv_1 ring_inv[0-9][0-9] } $text]
} -result 31

test block-divider-in-rtl {the RTL writes the divider's first flop on ring_n00, its inverter and sync2 on clk, with rst_n on both} -body {
    set text [join [jisync::read_lines [file join $::jisync_root blocks ringcount ringcount.v] rtl] \n]
    list [regexp {jisync__dfrtp_1 div_ff0 \(\.CLK\(ring_n00\), \.D\(div_d0\), \.RESET_B\(rst_n\), \.Q\(div_q0\)\)} $text] \
        [regexp {jisync__inv_1 div_inv0 \(\.A\(div_q0\), \.Y\(div_d0\)\)} $text] \
        [regexp {jisync__sync2rtp_1 sync2 \(\.CLK\(clk\), \.D\(div_q0\), \.RESET_B\(rst_n\), \.Q\(div_sync\)\)} $text]
} -result {1 1 1}

test block-dont-touch {the block marks its ring, divider, synchroniser and tie dont_touch} -body {
    set text [join [jisync::read_lines [file join $::jisync_root blocks ringcount config.mk] config] \n]
    regexp -line {^export JISYNC_DONT_TOUCH = (.*)$} $text -> names
    lsort $names
} -result {div_ff0 div_inv0 ring_buf ring_inv* sync2 tie}

# clock trees

# A clock as the CTS hook reads it from the placed block
proc clock_case {name net dont_touch driver args} {
    return [dict create name $name net $net dont_touch $dont_touch driver $driver loads $args]
}

test block-cts-one-sink {a clock with one sink gets no tree, and the note names the sink} -body {
    jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {sync2/CLK 1 0}]]
} -result {{clk none clk {jisync: clock clk has one sink, sync2/CLK, so it gets no tree; port clk drives it directly}}}

test block-cts-one-sink-free {one sink that is not dont_touch gets no tree either} -body {
    lindex [jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {count_ff/CLK 1 0}]]] 0 1
} -result none

test block-cts-two-fixed {a clock with two dont_touch sinks gets no tree, since a tree would reconnect them} -body {
    jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {sync2/CLK 1 1} {alias_sync/CLK 1 1}]]
} -result {{clk none clk {jisync: clock clk gets no tree, because its sinks sync2/CLK, alias_sync/CLK are dont_touch and a tree would reconnect them; port clk drives them directly}}}

test block-cts-two-free {a clock with two sinks that may be reconnected gets a tree} -body {
    jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {a/CLK 1 0} {b/CLK 1 0}]]
} -result {{clk tree clk {jisync: clock clk gets a tree from clock_tree_synthesis for its 2 loads on net clk}}}

test block-cts-ring {a clock on a dont_touch ring net gets no tree, whatever its loads} -body {
    jisync::clock_tree_plan [list [clock_case ring ring_n00 1 ring_inv30/Y {ring_inv00/A 0 1} {ring_buf/A 0 1} {div_ff0/CLK 1 1}]]
} -result {{ring none ring_n00 {jisync: clock ring gets no tree, because its net ring_n00 is dont_touch; ring_inv30/Y drives div_ff0/CLK and 2 other pins directly}}}

test block-cts-ring-many {a dont_touch net with two flops and no other pin gets no tree either} -body {
    lrange [lindex [jisync::clock_tree_plan [list [clock_case ring ring_n00 1 ring_inv30/Y {a/CLK 1 0} {b/CLK 1 0}]]] 0] 0 1
} -result {ring none}

test block-cts-mixed {a clock with dont_touch and free loads on one net stops the hook} -body {
    jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {sync2/CLK 1 1} {count_ff/CLK 1 0}]]
} -returnCodes error -match glob -result "*clock clk on net clk drives the dont_touch sync2/CLK among loads that a tree would serve*"

test block-cts-buffered {a clock whose one load is a buffer gets a tree, which clock_tree_synthesis builds behind it} -body {
    lindex [jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {clk_buf/A 0 0}]]] 0 1
} -result tree

test block-cts-idle {a clock that drives nothing gets no tree} -body {
    lindex [jisync::clock_tree_plan [list [clock_case spare spare 0 "port spare"]]] 0 1
} -result none

test block-cts-each {each clock is judged on its own} -body {
    lmap entry [jisync::clock_tree_plan [list [clock_case clk clk 0 "port clk" {a/CLK 1 0} {b/CLK 1 0}] \
                                            [clock_case ring ring_n00 1 ring_inv30/Y {div_ff0/CLK 1 1}]]] {
        lrange $entry 0 2
    }
} -result {{clk tree clk} {ring none ring_n00}}

test block-cts-incomplete {a clock record without its loads fails} -body {
    jisync::clock_tree_plan [list [dict create name clk net clk dont_touch 0 driver "port clk"]]
} -returnCodes error -match glob -result "*has no loads*"

# The platform's hook in an interpreter of its own, with OpenROAD's commands
# stood in for by a design of CLOCKS {NAME {SOURCE PORT NET}} and NETS
# {NET {DONT_TOUCH LOADS}}. Returns what it printed, and what each call of
# clock_tree_synthesis printed or passed on to the real command.
proc run_cts_hook {clocks nets} {
    set child [interp create]
    $child eval [list array set ::env [array get ::env]]
    $child eval [list set ::env(JISYNC_ROOT) $::jisync_root]
    $child eval [list set ::design_clocks $clocks]
    $child eval [list set ::design_nets $nets]
    $child eval {
        set ::printed {}
        rename puts tcl_puts
        proc puts {args} { lappend ::printed [lindex $args end] }
        proc clock_tree_synthesis {args} { lappend ::printed "real clock_tree_synthesis $args" }
        proc all_clocks {} { dict keys $::design_clocks }
        proc get_name {object} { return $object }
        proc get_full_name {object} { return [lindex [split $object |] end] }
        proc get_property {object property} {
            switch -glob -- $object,$property {
                *,sources { return "source|[lindex [dict get $::design_clocks $object] 0]" }
                source|*,is_port {
                    dict for {name clock} $::design_clocks {
                        lassign $clock source port
                        if {"source|$source" eq $object} { return $port }
                    }
                }
                lib|*,is_clock { return [lindex [split $object |] 1] }
            }
            error "no property $property of $object in the stand-in"
        }
        proc clock_net {source} {
            dict for {name clock} $::design_clocks {
                if {[lindex $clock 0] eq $source} { return [lindex $clock 2] }
            }
        }
        proc get_nets {args} { return "net|[clock_net [lindex [split [lindex $args end] |] end]]" }
        proc get_pins {args} {
            if {[llength $args] == 1} { return "pin|[lindex $args 0]" }
            set net [lindex [split [lindex $args [expr {[lsearch $args -of_objects] + 1}]] |] end]
            set pins {}
            foreach load [lindex [dict get $::design_nets $net] 1] {
                lassign $load pin clock_pin dont_touch
                proc pin|$pin {method} [list return lib|$clock_pin]
                lappend pins pin|$pin
            }
            return $pins
        }
        namespace eval ord {
            proc get_db_block {} { return db_block }
        }
        proc db_block {method name} {
            switch -- $method {
                findNet { return "db_net|[lindex [dict get $::design_nets $name] 0]" }
                findITerm {
                    dict for {net record} $::design_nets {
                        foreach load [lindex $record 1] {
                            if {[lindex $load 0] eq $name} { return "db_iterm|[lindex $load 2]" }
                        }
                    }
                }
            }
        }
        proc unknown {command args} {
            lassign [split $command |] kind value
            switch -- $kind,[lindex $args 0] {
                db_net,isDoNotTouch - db_inst,isDoNotTouch { return $value }
                db_iterm,getInst { return db_inst|$value }
            }
            error "the stand-in has no command $command $args"
        }
    }
    set status [catch {$child eval {source [file join $::env(JISYNC_ROOT) platform jisync clock_tree.tcl]}} message]
    if {$status} {
        interp delete $child
        error $message
    }
    set hook [$child eval {set ::printed}]
    $child eval {set ::printed {}}
    $child eval {clock_tree_synthesis -sink_clustering_enable -repair_clock_nets}
    set call [$child eval {set ::printed}]
    interp delete $child
    return [list $hook $call]
}

set ::ringcount_nets {
    clk {0 {{sync2/CLK 1 1}}}
    ring_n00 {1 {{ring_inv00/A 0 1} {ring_buf/A 0 1} {div_ff0/CLK 1 1}}}
}

test block-hook-ringcount {the hook on ringcount's clocks notes both and runs no CTS} -body {
    run_cts_hook {clk {clk 1 clk} ring {ring_inv30/Y 0 ring_n00}} $::ringcount_nets
} -result {{{jisync: clock clk has one sink, sync2/CLK, so it gets no tree; port clk drives it directly} {jisync: clock ring gets no tree, because its net ring_n00 is dont_touch; ring_inv30/Y drives div_ff0/CLK and 2 other pins directly}} {{jisync: no clock gets a tree, so clock_tree_synthesis is not run}}}

test block-hook-tree {the hook narrows CTS to the nets that get a tree} -body {
    run_cts_hook {clk {clk 1 clk} ring {ring_inv30/Y 0 ring_n00}} {
        clk {0 {{a/CLK 1 0} {b/CLK 1 0}}}
        ring_n00 {1 {{ring_inv00/A 0 1} {div_ff0/CLK 1 1}}}
    }
} -result {{{jisync: clock clk gets a tree from clock_tree_synthesis for its 2 loads on net clk} {jisync: clock ring gets no tree, because its net ring_n00 is dont_touch; ring_inv30/Y drives div_ff0/CLK and 1 other pin directly}} {{real clock_tree_synthesis -sink_clustering_enable -repair_clock_nets -clk_nets clk}}}

test block-hook-no-clock {with no clock the hook replaces CTS with a note} -body {
    run_cts_hook {} {}
} -result {{} {{jisync: the design has no clock, so clock-tree synthesis has nothing to build}}}

test block-hook-mixed {a clock that a tree could serve only in part stops the hook before CTS} -body {
    run_cts_hook {clk {clk 1 clk}} {clk {0 {{sync2/CLK 1 1} {count_ff/CLK 1 0}}}}
} -returnCodes error -match glob -result "*drives the dont_touch sync2/CLK among loads*"
