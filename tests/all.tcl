# tclsh tests/all.tcl: every test of the project, ending with 'N passed, N failed'
package require tcltest 2
namespace import ::tcltest::cleanupTests ::tcltest::makeFile ::tcltest::removeFile

set tests_dir [file dirname [file normalize [info script]]]
set ::jisync_root [file dirname $tests_dir]
set scratch [file join $::jisync_root build tests]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {error} -testdir $tests_dir -tmpdir $scratch

# Each test's name goes on a list when it fails, so that the misses listed
# in signoff/pending can be told from new failures.
set ::failed_cases {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_cases $name
    }
}

proc listed_misses {} {
    set path [file join $::jisync_root signoff pending]
    if {![file readable $path]} {
        error "signoff/pending is missing"
    }
    set f [open $path]
    set misses {}
    foreach line [split [read $f] \n] {
        if {[regexp {^miss:test:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $f
    return $misses
}

source [file join $::jisync_root jisync.tcl]
source [file join $tests_dir helpers.tcl]
foreach file [lsort [glob -directory $tests_dir *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
set total $::tcltest::numTests(Total)
set misses [listed_misses]
set unexpected {}
foreach name $::failed_cases {
    if {$name ni $misses} {
        lappend unexpected $name
    }
}
set stale {}
foreach name $misses {
    if {$name ni $::failed_cases} {
        lappend stale $name
    }
}
foreach name $misses {
    if {$name in $::failed_cases} {
        puts "listed miss: miss:test:$name"
    }
}
foreach name $stale {
    puts "miss:test:$name is listed in signoff/pending but no such case fails; remove its row"
}
if {$skipped > 0} {
    puts "$skipped cases were skipped, and no case may be"
}
# the test files' scratch files go with the counts
foreach entry [glob -nocomplain -directory [tcltest::configure -tmpdir] *] {
    file delete -force $entry
}
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] || [llength $stale] || $skipped || $total == 0}]
