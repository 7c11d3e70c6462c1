# Every view of the library into build/views; plain Tcl, no Magic needed

namespace eval jisync {
    # the corners whose Liberty views writes
    variable view_corners {tt_025C_1v80 ss_125C_1v60}
}

# views ?CELL ...?: write every view of the library into build/views. With
# no cell, every cell's entries come from build/. Named cells come from
# build/ and every other cell's entries from the committed views, in the
# library's order, and one line says which came from where. Every text is
# made before any is written, so a view that fails leaves the others as
# they were.
proc jisync::views {args} {
    foreach name $args {
        jisync::known $name
    }
    if {![llength $args]} {
        foreach name $::jisync::library {
            jisync::read_mag [jisync::build_dir mag [jisync::full_name $name].mag]
        }
        return [jisync::write_views [jisync::view_texts {}]]
    }

    set named {}
    set kept_cells {}
    foreach name $::jisync::library {
        if {$name in $args} {
            lappend named $name
        } else {
            lappend kept_cells $name
        }
    }
    foreach name $named {
        jisync::view_inputs $name
    }
    set fresh $named
    set kept_kits {}
    foreach kit [jisync::tau_kits] {
        if {[jisync::kit_from_build $kit $named]} {
            lappend fresh $kit
        } else {
            lappend kept_kits $kit
        }
    }
    set kept [jisync::committed_pieces $kept_cells $kept_kits]
    set written [jisync::write_views [jisync::view_texts $kept]]
    set taken [concat $kept_cells $kept_kits]
    puts "jisync: [join $fresh {, }] from build/; [expr {[llength $taken] ? [join $taken {, }] : {no cell}}] from the committed views"
    return $written
}

# The files of the views as {PATH TEXT} pairs, with the entries that KEPT
# holds in place of those made from build/
proc jisync::view_texts {kept} {
    set texts [list [list lef jisync.lef] [jisync::lef_text [jisync::kept_part $kept lef]]]
    foreach name $::jisync::library {
        set full [jisync::full_name $name]
        if {[dict exists $kept verilog $full]} {
            lappend texts [list verilog $full.v] [dict get $kept verilog $full]
            continue
        }
        set figures {}
        if {[jisync::characterised $name]} {
            set figures [jisync::cell_figures $name tt_025C_1v80]
        }
        lappend texts [list verilog $full.v] [jisync::verilog_text $name $figures]
    }
    foreach corner $::jisync::view_corners {
        lappend texts [list lib jisync__$corner.lib] [jisync::liberty_text $corner [jisync::kept_part $kept lib $corner]]
    }
    lappend texts [list doc datasheet.md] [jisync::datasheet_text [jisync::kept_part $kept datasheet]] \
        [list doc tau_tt_025C_1v80.tsv] [jisync::tau_points_text tt_025C_1v80 [jisync::kept_part $kept points]]
    return $texts
}

proc jisync::kept_part {kept args} {
    if {[dict exists $kept {*}$args]} {
        return [dict get $kept {*}$args]
    }
    return {}
}

proc jisync::write_views {texts} {
    set written {}
    foreach {path text} $texts {
        lappend written [jisync::write_file [jisync::build_dir views {*}$path] $text]
    }
    return $written
}

# the cells of views CELL

# What views NAME reads of NAME in build/: its layout and Magic's LEF, and
# for a characterised cell its figures at every corner of the views and
# its kit cell's at those the datasheet sets beside it. A failure names
# the call that writes what is missing.
proc jisync::view_inputs {name} {
    set full [jisync::full_name $name]
    foreach {what path} [list layout [jisync::build_dir mag $full.mag] LEF [jisync::build_dir lef $full.lef]] {
        if {![file exists $path]} {
            error "jisync: views $name: no $what $path; run jisync::draw $name"
        }
    }
    if {![jisync::characterised $name]} {
        return
    }
    set call "jisync::measure $name -corners [list $::jisync::view_corners]"
    set register [expr {[llength [jisync::register_stages $name]] > 0}]
    foreach corner $::jisync::view_corners {
        if {[catch {
            jisync::cell_figures $name $corner
            if {$register} {
                jisync::tau_figures $name $corner
            }
        } message]} {
            error "jisync: views $name: no measurement of $name at $corner in build/measure ([string map {"jisync: " ""} $message]); run $call"
        }
    }
    set kit [jisync::cell_info $name kit]
    set kit_corners [expr {$register ? $::jisync::view_corners : {tt_025C_1v80}}]
    foreach corner $kit_corners {
        if {[catch {
            if {$corner eq "tt_025C_1v80"} {
                jisync::cell_figures $kit $corner
            }
            if {$register} {
                jisync::tau_figures $kit $corner
            }
        } message]} {
            error "jisync: views $name: no measurement of its kit cell $kit at $corner in build/measure ([string map {"jisync: " ""} $message]); run $call, which measures the kit cell too"
        }
    }
}

# the kit flops that the datasheet's tau rows set the registers beside
proc jisync::tau_kits {} {
    set kits {}
    foreach cell [jisync::tau_cells] {
        if {$cell ni $::jisync::library} {
            lappend kits $cell
        }
    }
    return $kits
}

# A kit flop's rows come from build/ when a named register is set beside
# it, which view_inputs has checked, or when its results are there at any
# corner of the views, and then they must be whole at every one.
proc jisync::kit_from_build {kit named} {
    foreach name $named {
        if {[llength [jisync::register_stages $name]] && [jisync::cell_info $name kit] eq $kit} {
            return 1
        }
    }
    set there 0
    foreach corner $::jisync::view_corners {
        if {[file isdirectory [jisync::measure_dir $kit $corner]]} {
            set there 1
        }
    }
    if {!$there} {
        return 0
    }
    foreach corner $::jisync::view_corners {
        if {[catch {jisync::tau_figures $kit $corner} message]} {
            error "jisync: views: build/measure holds results of the kit cell $kit, but not whole at $corner ([string map {"jisync: " ""} $message]); run jisync::measure $kit -corners [list $::jisync::view_corners]"
        }
    }
    return 1
}

# committed views

# A committed view's path; tests point this at a folder of their own
proc jisync::committed_dir {args} {
    if {![info exists ::jisync::committed]} {
        set ::jisync::committed $::jisync::root
    }
    return [file join $::jisync::committed {*}$args]
}

# The lines of the committed view NAME (lef/jisync.lef). Every view that
# views writes ends with a newline, so one without is cut short.
proc jisync::committed_lines {name} {
    set path [jisync::committed_dir $name]
    if {![file readable $path]} {
        error "jisync: there is no committed $name to take the other cells from; make views writes the committed views"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[string index $text end] ne "\n"} {
        error "jisync: the committed $name is cut short, with no newline at its end; make views writes the committed views"
    }
    return [split $text \n]
}

proc jisync::not_committed {name what cell} {
    if {$cell in $::jisync::library} {
        set other "jisync::views $cell writes it from build/"
    } else {
        set other "jisync::measure $cell -corners [list $::jisync::view_corners] puts it in build/"
    }
    error "jisync: the committed $name holds no $what to take; make views writes the committed views, or $other"
}

proc jisync::cut_short {name what} {
    error "jisync: the committed $name is cut short, $what; make views writes the committed views"
}

# The entries of CELLS and the tau rows of KITS from the committed views,
# as view_texts takes them
proc jisync::committed_pieces {cells kits} {
    set kept [dict create]
    if {![llength $cells] && ![llength $kits]} {
        return $kept
    }
    dict set kept lef [jisync::committed_lef $cells]
    foreach corner $::jisync::view_corners {
        dict set kept lib $corner [jisync::committed_liberty $corner $cells]
    }
    foreach cell $cells {
        dict set kept verilog [jisync::full_name $cell] [jisync::committed_verilog $cell]
    }
    dict set kept datasheet [jisync::committed_datasheet $cells $kits]
    set tau {}
    foreach cell [jisync::tau_cells] {
        if {$cell in $cells || $cell in $kits} {
            lappend tau $cell
        }
    }
    dict set kept points [jisync::committed_points tt_025C_1v80 $tau]
    return $kept
}

# Each cell's MACRO in the committed LEF, by full name
proc jisync::committed_lef {cells} {
    set name lef/jisync.lef
    set lines [jisync::committed_lines $name]
    if {[lsearch -exact $lines "END LIBRARY"] < 0} {
        jisync::cut_short $name "with no END LIBRARY"
    }
    set macros [dict create]
    foreach cell $cells {
        set full [jisync::full_name $cell]
        set first [lsearch -exact $lines "MACRO $full"]
        set last [lsearch -exact $lines "END $full"]
        if {$first < 0 || $last < $first || [llength [lsearch -all -regexp [lrange $lines $first $last] {^MACRO }]] != 1} {
            jisync::not_committed $name "whole MACRO $full" $cell
        }
        dict set macros $full [join [lrange $lines $first $last] \n]
    }
    return $macros
}

# Each cell's group in the committed Liberty of CORNER, by full name, as a
# list of lines
proc jisync::committed_liberty {corner cells} {
    set name lib/jisync__$corner.lib
    set lines [jisync::committed_lines $name]
    if {[lindex $lines end-1] ne "\}"} {
        jisync::cut_short $name "with its library group not closed"
    }
    set groups [dict create]
    foreach cell $cells {
        set full [jisync::full_name $cell]
        set first [lsearch -exact $lines "    cell (\"$full\") \{"]
        if {$first < 0} {
            jisync::not_committed $name "cell group of $full" $cell
        }
        set depth 0
        for {set k $first} {$k < [llength $lines]} {incr k} {
            set line [lindex $lines $k]
            incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
            if {$depth <= 0} break
        }
        if {$depth != 0 || [lindex $lines $k] ne "    \}"} {
            jisync::not_committed $name "whole cell group of $full" $cell
        }
        dict set groups $full [lrange $lines $first $k]
    }
    return $groups
}

proc jisync::committed_verilog {cell} {
    set full [jisync::full_name $cell]
    set name verilog/$full.v
    set lines [jisync::committed_lines $name]
    if {[lsearch -exact $lines "module $full ("] < 0 || [lindex $lines end-1] ne "endmodule"} {
        jisync::not_committed $name "whole module $full" $cell
    }
    return [join $lines \n]
}

# The committed datasheet's rows of CELLS and KITS: each cell's area row,
# each characterised cell's figures section, and the Resolution rows of
# the registers among them and of the kit flops, by view name and corner
proc jisync::committed_datasheet {cells kits} {
    set name doc/datasheet.md
    set lines [jisync::committed_lines $name]
    set area [jisync::markdown_rows $name $lines [lsearch -regexp $lines {^\| cell \| sites \|}] 7]
    set resolution [lsearch -exact $lines "## Resolution"]
    if {$resolution < 0} {
        jisync::cut_short $name "with no Resolution section"
    }
    set first [lsearch -start $resolution -regexp $lines {^\| cell \| corner \|}]
    if {$first < 0} {
        jisync::cut_short $name "with no Resolution table"
    }
    set tau [jisync::markdown_rows $name $lines $first 10 2]
    set kept [dict create area {} figures {} tau {}]
    foreach cell $cells {
        set full [jisync::full_name $cell]
        if {![dict exists $area $full]} {
            jisync::not_committed $name "area row of $full" $cell
        }
        dict set kept area $full [dict get $area $full]
        if {[jisync::characterised $cell]} {
            dict set kept figures $full [jisync::datasheet_section $name $lines $cell $resolution]
        }
    }
    foreach cell [jisync::tau_cells] {
        if {$cell ni $cells && $cell ni $kits} continue
        set view [jisync::view_name $cell]
        foreach corner $::jisync::view_corners {
            if {![dict exists $tau "$view $corner"]} {
                jisync::not_committed $name "Resolution row of $view at $corner" $cell
            }
            dict set kept tau "$view $corner" [dict get $tau "$view $corner"]
        }
    }
    return $kept
}

# The rows of the table in the committed NAME whose header is line FIRST,
# keyed by their first KEYS columns; each must have COLUMNS columns
proc jisync::markdown_rows {name lines first columns {keys 1}} {
    set rows [dict create]
    if {$first < 0} {
        return $rows
    }
    for {set k [expr {$first + 2}]} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {![string match "|*|" $line]} break
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != $columns} {
            error "jisync: line [expr {$k + 1}] of the committed $name has [llength $cells] columns, not $columns; make views writes the committed views"
        }
        dict set rows [join [lrange $cells 0 $keys-1]] $line
    }
    return $rows
}

# A cell's figures section of the datasheet: its heading to its load line,
# and the blank line after it, before the Resolution section
proc jisync::datasheet_section {name lines cell end} {
    set full [jisync::full_name $cell]
    set first [lsearch -glob $lines "### $full beside *"]
    if {$first < 0 || $first > $end} {
        jisync::not_committed $name "figures section of $full" $cell
    }
    for {set k [expr {$first + 1}]} {$k < $end} {incr k} {
        set line [lindex $lines $k]
        if {[string match "#*" $line]} break
        if {[string match "The load is *" $line]} {
            if {[lindex $lines $k+1] ne ""} break
            return [lrange $lines $first $k+1]
        }
    }
    jisync::not_committed $name "whole figures section of $full" $cell
}

# The lines of each of CELLS in the committed tau points of CORNER, by view
# name, each cell's points and then its fit
proc jisync::committed_points {corner cells} {
    set name doc/tau_$corner.tsv
    set lines [jisync::committed_lines $name]
    set rows [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string match "#*" $line]} continue
        set fields [split $line \t]
        if {[lindex $fields 0] ni {point fit} || [llength $fields] != 7} {
            error "jisync: line $number of the committed $name is garbled; make views writes the committed views"
        }
        dict lappend rows [lindex $fields 1] $line
    }
    set kept [dict create]
    foreach cell $cells {
        set view [jisync::view_name $cell]
        if {![dict exists $rows $view] || ![string match "fit\t*" [lindex [dict get $rows $view] end]]} {
            jisync::not_committed $name "points and fit of $view" $cell
        }
        dict set kept $view [dict get $rows $view]
    }
    return $kept
}
