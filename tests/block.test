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

test block-ring-in-rtl {the RTL writes 31 jisync__inv_1 of the ring by name} -body {
    set text [join [jisync::read_lines [file join $::jisync_root blocks ringcount ringcount.v] rtl] \n]
    llength [regexp -all -inline {jisync__inv_1 ring_inv[0-9][0-9] } $text]
} -result 31
