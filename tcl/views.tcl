# Every view of the library into build/views; plain Tcl, no Magic needed

# views ?CELL ...?: write every view of the library into build/views. The
# library files hold every cell, so naming cells only checks that they are known.
proc jisync::views {args} {
    foreach name $args {
        jisync::known $name
    }
    set written {}
    foreach name $::jisync::library {
        jisync::read_mag [jisync::build_dir mag [jisync::full_name $name].mag]
    }
    lappend written [jisync::write_file [jisync::build_dir views lef jisync.lef] [jisync::lef_text]]
    foreach name $::jisync::library {
        set full [jisync::full_name $name]
        lappend written [jisync::write_file [jisync::build_dir views verilog $full.v] [jisync::verilog_text $name]]
    }
    foreach corner {tt_025C_1v80 ss_125C_1v60} {
        lappend written [jisync::write_file [jisync::build_dir views lib jisync__$corner.lib] [jisync::liberty_text $corner]]
    }
    lappend written [jisync::write_file [jisync::build_dir views doc datasheet.md] [jisync::datasheet_text]]
    return $written
}
