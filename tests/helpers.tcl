# helpers shared by the test files

set ::cases [file join $::jisync_root tests cases]

# A fresh build folder for one test, so that what a call writes can be counted
proc fresh_build {} {
    set dir [file join [tcltest::configure -tmpdir] build[incr ::fresh_count]]
    file delete -force $dir
    file mkdir $dir
    set ::jisync::build $dir
    return $dir
}

proc restore_build {} {
    set ::jisync::build [file join $::jisync::root build]
}

# A file of the test's own in the scratch folder
proc write_case {name text} {
    set path [file join [tcltest::configure -tmpdir] $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc files_under {dir} {
    set found {}
    foreach entry [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[files_under $entry]
        } else {
            lappend found $entry
        }
    }
    return $found
}

# A stand-in for Magic that records each painted box, so that the drawing
# procedures can be probed in tclsh.
proc fake_magic {} {
    set ::painted {}
    namespace eval ::magic {}
    proc ::magic::box {values args} {
        set ::fake_box {}
        foreach v $args {
            lappend ::fake_box [string map {um ""} $v]
        }
    }
    proc ::magic::paint {layer} {
        lappend ::painted [list $layer {*}$::fake_box]
    }
    foreach command {property label port cellname load select save gds lef} {
        proc ::magic::$command {args} {}
    }
}

proc real_magic {} {
    namespace delete ::magic
}

proc painted {layer} {
    set out {}
    foreach p $::painted {
        if {[lindex $p 0] eq $layer} {
            lappend out [lrange $p 1 end]
        }
    }
    return $out
}

source [file join $::cases probe_cell.tcl]
