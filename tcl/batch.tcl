# magic -dnull -noconsole tcl/batch.tcl, with the Tcl to run in JISYNC_DO
if {[catch {
    source [file join [pwd] jisync.tcl]
    uplevel #0 $::env(JISYNC_DO)
} message]} {
    puts stderr "jisync: $message"
    exit 1
}
exit 0
