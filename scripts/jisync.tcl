# tclsh scripts/jisync.tcl 'TCL': run jisync outside Magic, failing on any error
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/jisync.tcl 'jisync::views'"
    exit 2
}
if {[catch {
    source [file join [file dirname [file dirname [file normalize [info script]]]] jisync.tcl]
    uplevel #0 [lindex $argv 0]
} message]} {
    puts stderr $message
    exit 1
}
