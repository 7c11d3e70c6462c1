# The user's calls, run by magic -dnull -noconsole from a fresh clone's root.
# jisync::measure is stubbed, because the real one takes many CPU minutes:
# it copies the committed results of each cell and its kit cell, at the
# corners asked for, into build/measure. jisync::block runs the stand-in of
# ORFS's flow in tests/cases/flow.
set results [file join [file dirname [file normalize [info script]]] measure results]
source jisync.tcl

proc jisync::measure {args} {
    set cells {}
    set corners {tt_025C_1v80 ss_125C_1v60}
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "-corners"} {
            set args [lassign $args corners]
        } else {
            lappend cells $word
        }
    }
    foreach cell $cells {
        foreach subject [list $cell [jisync::cell_info $cell kit]] {
            foreach corner $corners {
                set to [jisync::build_dir measure $subject $corner]
                file delete -force $to
                file mkdir [file dirname $to]
                file copy [file join $::results $subject $corner] $to
            }
        }
    }
}

if {[catch {
    jisync::template row12
    jisync::draw sync2rtp_1 -w {mn 0.52 mp 0.84 fb 0.36}
    jisync::measure sync2rtp_1 -corners {tt_025C_1v80 ss_125C_1v60}
    puts "views wrote [jisync::views sync2rtp_1]"
    # the stand-in of ORFS's flow in tests/cases/flow, which runs in seconds
    set ::env(FLOW_HOME) [file join [pwd] tests cases flow]
    puts "block wrote [jisync::block ringcount]"
} message]} {
    puts "user calls failed: $message"
}
quit -noprompt
