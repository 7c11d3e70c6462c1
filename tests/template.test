# the row template's files

test site {the SITE is 0.46 by 4.08 um} -body {
    lrange [split [jisync::site_text] \n] 1 end-1
} -result {{SITE jisync12t} {  SYMMETRY Y ;} {  CLASS CORE ;} {  SIZE 0.46 BY 4.08 ;} {END jisync12t}}

# second source: the kit platform's own track file in ORFS
test tracks-kit {the tracks are those of the sky130hd platform} -body {
    set f [open [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]]
    set kit {}
    foreach line [split [read $f] \n] {
        if {[regexp {^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)} $line -> layer a b c d]} {
            lappend kit [list $layer [expr {$a}] [expr {$b}] [expr {$c}] [expr {$d}]]
        }
    }
    close $f
    set ours {}
    foreach line [split [jisync::tracks_text] \n] {
        if {[regexp {^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)} $line -> layer a b c d]} {
            lappend ours [list $layer [expr {$a}] [expr {$b}] [expr {$c}] [expr {$d}]]
        }
    }
    list [llength $ours] [expr {$ours eq $kit}]
} -result {6 1}

test tracks-row {twelve met1 tracks fit the row exactly} -body {
    expr {round([jisync::rule row_height] / [jisync::rule track_pitch])}
} -result 12

test tech-lef-site {the technology LEF carries our SITE once and none of the kit's} -body {
    set text [jisync::tech_lef_text]
    list [regexp -all {\nSITE jisync12t\n} $text] [regexp -all {SITE unithd} $text] [regexp -all {\nLAYER met1\n} $text]
} -result {1 0 1}

test tech-lef-no-site {a technology LEF with no SITE fails} -body {
    set path [file join [tcltest::configure -tmpdir] nosite.tlef]
    set f [open $path w]
    puts $f "VERSION 5.7 ;\nLAYER li1\n  TYPE ROUTING ;\nEND li1\n"
    close $f
    jisync::tech_lef_text $path
} -returnCodes error -match glob -result "*defines no SITE*"

test tech-lef-open-site {a SITE with no END fails} -body {
    set path [file join [tcltest::configure -tmpdir] opensite.tlef]
    set f [open $path w]
    puts $f "VERSION 5.7 ;\nSITE unithd\n  SIZE 0.46 BY 2.72 ;\n"
    close $f
    jisync::tech_lef_text $path
} -returnCodes error -match glob -result "*SITE unithd * has no END*"

test tech-lef-missing {a missing technology LEF fails} -body {
    jisync::tech_lef_text [file join $::cases no_such.tlef]
} -returnCodes error -match glob -result "*cannot read the kit's technology LEF*"

test template-name {only row12 exists} -body {
    jisync::template row10
} -returnCodes error -match glob -result "*the only template is row12*"
