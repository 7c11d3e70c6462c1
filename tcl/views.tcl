# Every view of the library into build/views; plain Tcl, no Magic needed

# views ?CELL ...?: write every view of the library into build/views. The
# library files hold every cell, so naming cells only checks that they are
# known. Every text is made before any is written, so a view that fails
# leaves the others as they were.
proc jisync::views {args} {
    foreach name $args {
        jisync::known $name
    }
    foreach name $::jisync::library {
        jisync::read_mag [jisync::build_dir mag [jisync::full_name $name].mag]
    }
    set texts [list [list lef jisync.lef] [jisync::lef_text]]
    foreach name $::jisync::library {
        set full [jisync::full_name $name]
        set figures {}
        if {[jisync::characterised $name]} {
            set figures [jisync::cell_figures $name tt_025C_1v80]
        }
        lappend texts [list verilog $full.v] [jisync::verilog_text $name $figures]
    }
    foreach corner {tt_025C_1v80 ss_125C_1v60} {
        lappend texts [list lib jisync__$corner.lib] [jisync::liberty_text $corner]
    }
    lappend texts [list doc datasheet.md] [jisync::datasheet_text] \
        [list doc tau_tt_025C_1v80.tsv] [jisync::tau_points_text tt_025C_1v80]
    set written {}
    foreach {path text} $texts {
        lappend written [jisync::write_file [jisync::build_dir views {*}$path] $text]
    }
    return $written
}
