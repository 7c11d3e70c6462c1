# the characteriser: its constraint search, its results and their failures

set ::measure_cases [file join $::cases measure]

# A run of the constraint search on an RC stage that needs no models: the
# input steps at 1 - c ns, and a run passes when v(b) is over half of
# AMPLITUDE at 1 ns, so the least passing c is RC ln 2 plus half the 1 ps
# ramp, 0.69365 ns, when AMPLITUDE is 1.
proc search_case {lo hi {amplitude 1}} {
    set run [file join [tcltest::configure -tmpdir] search[incr ::search_runs]]
    file delete -force $run
    file mkdir $run
    set lines [list "* constraint search on an RC stage" ".param c=0" \
                   "v1 a 0 pwl(0 0 {(1.0-c)*1e-9} 0 {(1.0-c)*1e-9+1e-12} $amplitude)" \
                   "r1 a b 1k" "c1 b 0 1p" ".control" "set noaskquit"]
    lappend lines {*}[jisync::search_lines $lo $hi [list "tran 1p 1.2n 0 2p" "let vb = -1" "meas tran vb find v(b) at=1n"] \
                          [list "let pass = vb gt 0.5" "let sane = 1"] "point rise 0 0 0.01 0.01"]
    lappend lines "quit" ".endc" ".end" ""
    jisync::write_file [file join $run deck.sp] [join $lines \n]
    jisync::run_families [list [dict create name search folder $run deck [join $lines \n] points 1]] 1
    set point [lindex [jisync::read_points [file join $run points.txt] {@direction i j clock_slew slew value runs status} 1] 0]
    return [dict get $point value]
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

test search-inside "the search finds a boundary inside its window to its step" -body {
    within [search_case 0.2 1.2] 0.69365 0.0006
} -result 1

test search-just-above "a boundary just above the window is found by widening it" -body {
    within [search_case 0.3 0.69] 0.69365 0.0006
} -result 1

test search-just-below "a boundary just below the window is found by widening it" -body {
    within [search_case 0.697 1.4] 0.69365 0.0006
} -result 1

test search-never-crosses "a response that never crosses fails and reports no edge of the window" -body {
    search_case 0.2 1.2 0.4
} -returnCodes error -match glob -result "*status 1, no crossing within reach*"

# points files

proc points_case {text} {
    return [write_case points[incr ::points_cases].txt $text]
}

test points-good "a points file is read into dicts" -body {
    set points [jisync::read_points [points_case "point 0 1 2.5e-11\npoint 1 0 -3e-12\n"] {i j d} 2]
    list [llength $points] [dict get [lindex $points 1] d]
} -result {2 -3e-12}

test points-garbled "a value that is no number fails" -body {
    jisync::read_points [points_case "point 0 1 2.5e-11\npoint 1 0 nan-ish\n"] {i j d} 2
} -returnCodes error -match glob -result "*d is 'nan-ish', not a number*"

test points-missing-measure "a measure that failed leaves the line short, which fails" -body {
    jisync::read_points [points_case "point 0 1 2.5e-11\npoint 1 0 \n"] {i j d} 2
} -returnCodes error -match glob -result "*has 2 values, not 3*"

test points-truncated "a run cut short holds fewer points, which fails" -body {
    jisync::read_points [points_case "point 0 1 2.5e-11\n"] {i j d} 2
} -returnCodes error -match glob -result "*holds 1 points, not 2*"

test points-missing "a missing points file fails" -body {
    jisync::read_points [file join [tcltest::configure -tmpdir] no_such_points.txt] {i j d} 2
} -returnCodes error -match glob -result "*cannot read*"

test points-settled-failed "a settled run that failed leaves a line that fails the family" -body {
    jisync::read_points [points_case "settled rise 0 failed\npoint rise 0 0 0.01 0.01 0.08 11 0\n"] \
        {@direction i j clock_slew slew value runs status} 1
} -returnCodes error -match glob -result "*has 3 values, not 8*"

test keep-results-garbled "a family whose points are garbled writes no result file" -setup {
    set dir [file join [tcltest::configure -tmpdir] keep]
    file delete -force $dir
    file mkdir [file join $dir run]
    jisync::write_file [file join $dir run points.txt] "point 0 0 0.01 0.0005 oops\n"
    set job [dict create name inv_1/tt/tables folder [file join $dir run] points 1 fields {i j slew load d} \
                 result [file join $dir tables.txt]]
} -body {
    list [catch {jisync::keep_results [list $job]} message] [file exists [file join $dir tables.txt]] \
        [string match "*measurement failed*not a number*" $message]
} -result {1 0 1}

test measure-no-netlist "a cell with no extracted netlist fails before any run" -setup {
    fresh_build
} -body {
    jisync::measure_jobs inv_1 tt_025C_1v80
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*no extracted netlist*jisync__inv_1.spice"

test measure-unknown-cell "a cell that is neither ours nor the kit cell of one fails" -body {
    jisync::measure_subject sky130_fd_sc_hd__nand2_1
} -returnCodes error -match glob -result "*neither a cell of the library nor the kit cell of one*"

test measure-kit-cell "a kit cell is described by the cell of ours that names it" -body {
    set subject [jisync::measure_subject sky130_fd_sc_hd__dfrtp_1]
    list [dict get $subject name] [dict get $subject subckt] [dict get $subject probe]
} -result {dfrtp_1 sky130_fd_sc_hd__dfrtp_1 q}

test measure-probe-sync2 "a synchroniser's constraints are timed at its first stage's node" -body {
    dict get [jisync::measure_subject sync2rtp_1] probe
} -result xdut.q1

test measure-bad-option "measure refuses an option it does not know" -body {
    jisync::measure inv_1 -corner tt_025C_1v80
} -returnCodes error -match glob -result "*not -corner*"

test measure-bad-corner "measure refuses a corner it does not know before extracting" -body {
    jisync::measure inv_1 -corners {tt_nokit}
} -returnCodes error -match glob -result "*unknown corner 'tt_nokit'*"

# views from garbled results

# A build folder holding the cells' layouts and LEF from the project's
# build, and the measured results of the committed cases with FILE of
# CELL replaced by TEXT
proc results_build {cell corner file text} {
    set ::saved_library $::jisync::library
    set ::jisync::library [lsearch -all -inline -not -glob $::jisync::library probe*]
    set build [fresh_build]
    foreach dir {mag lef views/cells} {
        set from [file join $::jisync_root build $dir]
        if {![file isdirectory $from]} {
            error "build/$dir is missing; run make library first"
        }
        file mkdir [file dirname [file join $build $dir]]
        file copy $from [file join $build $dir]
    }
    file copy [file join $::measure_cases results] [file join $build measure]
    jisync::write_file [file join $build measure $cell $corner $file] $text
    return $build
}

test views-garbled-results "a garbled result file fails the views, and no Liberty is written" -setup {
    set build [results_build dfrtp_1 ss_125C_1v60 tables.txt "# garbled\n{kind point i 0 j oops}\n"]
} -body {
    list [catch {jisync::views} message] [llength [glob -nocomplain -directory [file join $build views lib] *.lib]] \
        [expr {[string first "dfrtp_1" $message] >= 0}]
} -cleanup {
    set ::jisync::library $::saved_library
    restore_build
} -result {1 0 1}

test views-missing-results "a missing result file fails the views, and no Liberty is written" -setup {
    set build [results_build inv_1 tt_025C_1v80 power.txt ""]
    file delete [file join $build measure inv_1 tt_025C_1v80 power.txt]
} -body {
    list [catch {jisync::views} message] [llength [glob -nocomplain -directory [file join $build views lib] *.lib]] \
        [string match "*power results of inv_1*" $message]
} -cleanup {
    set ::jisync::library $::saved_library
    restore_build
} -result {1 0 1}

test views-committed-results "the committed results write a Liberty with every arc" -setup {
    set build [results_build inv_1 tt_025C_1v80 ignored.txt ""]
} -body {
    jisync::views
    set text [join [jisync::read_lines [file join $build views lib jisync__tt_025C_1v80.lib] "the Liberty"] \n]
    list [regexp -all {timing_type : "setup_rising"} $text] [regexp -all {timing_type : "clear"} $text] \
        [regexp -all {related_pin : "A"} $text]
} -cleanup {
    set ::jisync::library $::saved_library
    restore_build
} -result {2 2 4}

# the first stage's constraints, which signoff does not simulate for a
# synchroniser

test first-stage-verdict-setup "a push-out just past 10% at the constraint, or not past it 30% inside, is broken" -body {
    list [jisync::first_stage_verdict rise 1.10 1.1001 1.8] [jisync::first_stage_verdict rise 1.1001 2.0 1.8] \
        [jisync::first_stage_verdict rise 1.05 1.10 1.8] [jisync::first_stage_verdict rise 1.05 Inf 1.8]
} -result {held broken broken held}

test first-stage-verdict-removal "removal holds below 10% of the supply at the constraint and moves 30% inside it" -body {
    list [jisync::first_stage_verdict removal 0.1799 0.1801 1.8] [jisync::first_stage_verdict removal 0.1801 1.8 1.8] \
        [jisync::first_stage_verdict removal 0.01 0.1799 1.8]
} -result {held broken broken}

test first-stage-push-out "a node that never switched or came back counts as pushed out for ever" -body {
    set point [dict create tclk 5e-9 tq 5.5e-9 vend 1.8 d0 5e-10]
    list [format %.3f [jisync::push_out_ratio $point 1.8 1]] [jisync::push_out_ratio [dict replace $point tq -1] 1.8 1] \
        [jisync::push_out_ratio $point 1.8 0]
} -result {1.000 Inf Inf}

test first-stage-no-settled "a probe with no settled delay fails" -body {
    jisync::push_out_ratio [dict create tclk 5e-9 tq 5.5e-9 vend 1.8 d0 0] 1.8 1
} -returnCodes error -match glob -result "*settled delay is 0*"

foreach corner {tt_025C_1v80 ss_125C_1v60} {
    test first-stage-sync2rtp_1-$corner "sync2rtp_1's stated constraints hold at q1 at $corner" -body {
        set broken {}
        foreach check [jisync::first_stage_check sync2rtp_1 $corner] {
            lassign $check kind direction value at inside verdict
            if {$verdict ne "held"} {
                lappend broken [format "%s %s at %.4f ns: %s and %s" $kind $direction $value $at $inside]
            }
        }
        set broken
    } -result {}
}

# memory of one process

test memory-50-points "one ngspice process runs 50 points of dfrtp_1 in under 150 MB" -setup {
    rename ::jisync::measure_slews ::saved_measure_slews
    proc ::jisync::measure_slews {} {
        return {0.01 0.02 0.035 0.06 0.12 0.2 0.43 0.7 1.0 1.5}
    }
    set run [file join [tcltest::configure -tmpdir] memory]
    file delete -force $run
    file mkdir $run
} -body {
    set deck [jisync::tables_family [jisync::measure_subject dfrtp_1] tt_025C_1v80 [jisync::measure_netlist dfrtp_1]]
    jisync::write_file [file join $run deck.sp] [dict get $deck deck]
    set here [pwd]
    cd $run
    set status [catch {exec env OMP_NUM_THREADS=1 /usr/bin/time -f "rss %M" ngspice -b deck.sp 2>@1} output]
    cd $here
    regexp -line {^rss (\d+)$} $output -> kilobytes
    list $status [llength [jisync::read_points [file join $run points.txt] [dict get $deck fields] 50]] \
        [expr {$kilobytes < 150 * 1024}]
} -cleanup {
    rename ::jisync::measure_slews {}
    rename ::saved_measure_slews ::jisync::measure_slews
} -result {0 50 1}

# energy per clock against a hand calculation

# Energy per clock of dfrtp_1 at tt_025C_1v80 with D toggling and steady,
# in J, with LOAD pF on Q
proc clock_energy {load} {
    set run [file join [tcltest::configure -tmpdir] energy_$load]
    set deck [jisync::power_family [jisync::measure_subject dfrtp_1] tt_025C_1v80 [jisync::measure_netlist dfrtp_1] power $load]
    jisync::run_families [list [dict create name energy folder $run deck [dict get $deck deck] points 1]] 1
    set point [lindex [jisync::read_points [file join $run points.txt] [dict get $deck fields] 1] 0]
    set energy {}
    foreach what {toggling steady} {
        set field [lsearch -inline -glob [dict keys $point] clock:$what:*]
        set periods [expr {round([lindex [split $field :] end] / $::jisync::energy_period)}]
        lappend energy [expr {-[dict get $point $field] * 1.8 / $periods}]
    }
    return $energy
}

# Q toggles every period, so VPWR charges the load every other period: C V^2
# over two periods. Between two loads, only that term changes; a factor of
# 2 or the steady run taken for the toggling one misses by 50% or more.
test energy-hand-load "energy per clock grows by C V^2 / 2 per clock with the load on Q" -setup {
    rename ::jisync::measure_slews ::saved_measure_slews
    proc ::jisync::measure_slews {} {
        return {0.122474}
    }
} -body {
    lassign [clock_energy 0.00935083] toggling_1 steady_1
    lassign [clock_energy 0.05] toggling_2 steady_2
    set hand [expr {(0.05 - 0.00935083) * 1e-12 * 1.8 * 1.8 / 2}]
    set measured [expr {$toggling_2 - $toggling_1}]
    list [expr {abs($measured / $hand - 1) < 0.1}] [expr {abs($steady_2 - $steady_1) < 0.05 * $hand}] \
        [expr {$toggling_1 - $steady_1 > 0.00935083e-12 * 1.8 * 1.8 / 2}]
} -cleanup {
    rename ::jisync::measure_slews {}
    rename ::saved_measure_slews ::jisync::measure_slews
} -result {1 1 1}

# the families' pool inside Magic, where the user calls jisync::measure

test measure-pool-in-magic "the pool of ngspice families runs inside magic -dnull -noconsole" -setup {
    set run [file join [tcltest::configure -tmpdir] magic_pool]
    file delete -force $run
    file mkdir $run
    set deck [join [list "* pool test" "v1 a 0 1" "r1 a 0 1k" ".control" "set noaskquit" "shell rm -f points.txt" \
                        "op" "echo \"point \$&v(a)\" >> points.txt" "quit" ".endc" ".end" ""] \n]
    set script [write_case magic_pool.tcl [join [list \
        "source [list [file join $::jisync_root jisync.tcl]]" \
        "set jobs {}" \
        "foreach k {1 2 3} { lappend jobs \[dict create name pool\$k folder [list $run]/\$k deck [list $deck] points 1\] }" \
        "jisync::run_families \$jobs 2" \
        "set values {}" \
        "foreach k {1 2 3} { lappend values \[dict get \[lindex \[jisync::read_points [list $run]/\$k/points.txt {v} 1\] 0\] v\] }" \
        "puts \"pool: \$values [expr {[jisync::now_ms] > 0}]\"" \
        "quit -noprompt"] \n]]
} -body {
    set here [pwd]
    cd $::jisync_root
    catch {exec magic -dnull -noconsole $script < /dev/null 2>@1} output
    cd $here
    regexp -line {^pool: .*$} $output line
    set line
} -result {pool: 1 1 1 1}

# a second simulation of stated constraints

foreach corner {tt_025C_1v80 ss_125C_1v60} {
    test constraint-recheck-dfrtp_1-$corner "dfrtp_1's stated setup and hold stand within 2 ps of a run at reltol 1e-6 and 1 ps steps at $corner" -body {
        set broken {}
        foreach check [jisync::constraint_recheck dfrtp_1 $corner {setup rise hold fall reset removal} 0.002] {
            lassign $check kind direction value passing failing verdict
            if {$verdict ne "held"} {
                lappend broken [format "%s %s at %.4f ns: %s and %s" $kind $direction $value $passing $failing]
            }
        }
        set broken
    } -result {}
}

# the decks' memory discipline

test decks-save-destroy "every family saves only its measured vectors after each reset and drops each plot" -body {
    set subject [jisync::measure_subject dfrtp_1]
    set netlist [jisync::measure_netlist dfrtp_1]
    set wrong {}
    foreach family {tables reset_tables setup hold reset_constraints power leakage_states} {
        set lines [split [dict get [jisync::family_deck $subject tt_025C_1v80 $netlist $family] deck] \n]
        set resets 0
        set saves 0
        set trans 0
        set destroys 0
        foreach line $lines {
            set line [string trim $line]
            switch -glob -- $line {
                reset { incr resets }
                "save *" { incr saves }
                "tran *" { incr trans }
                "destroy all" { incr destroys }
            }
        }
        if {!$resets || $resets != $saves || $trans != $destroys} {
            lappend wrong "$family: $resets resets, $saves saves, $trans runs, $destroys destroys"
        }
    }
    set wrong
} -result {}

# the Liberty's energies against the energy per clock

# Over one period with D toggling, the Liberty gives CLK's own rise and fall,
# half of the CLK to Q arc's rise and fall (Q changes every period), half of
# D's own rise and fall with CLK low, when D toggles, and C V^2 / 2 of the
# load; with D steady only CLK's
# own. Both must match the bench's energy per clock, which counts every
# edge once, within 5%; an arc that holds CLK's own energy as well is 18%
# over.
test liberty-energy-sum "the Liberty's energies of one period match dfrtp_1's energy per clock" -setup {
    set build [fresh_build]
    file copy [file join $::measure_cases results] [file join $build measure]
} -body {
    set figures [jisync::cell_figures dfrtp_1 tt_025C_1v80]
    set vdd 1.8
    set load [lindex [dict get $figures loads] 2]
    lassign [dict get $figures pin_energy CLK {}] clock_rise clock_fall
    lassign [dict get $figures pin_energy D !CLK] data_rise data_fall
    set arc [lindex [dict get $figures arcs] 0]
    set own [expr {[lindex $clock_rise 0] + [lindex $clock_fall 0]}]
    set steady $own
    set toggling [expr {$own + ([lindex [dict get $arc rise_power] 0 2] + [lindex [dict get $arc fall_power] 0 2]) / 2.0 \
                            + ([lindex $data_rise 0] + [lindex $data_fall 0]) / 2.0 + $load * $vdd * $vdd / 2.0}]
    set bench_steady [dict get $figures energy_per_clock steady]
    set bench_toggling [dict get $figures energy_per_clock toggling]
    list [expr {abs($steady / $bench_steady - 1) < 0.05}] [expr {abs($toggling / $bench_toggling - 1) < 0.05}]
} -cleanup {
    restore_build
} -result {1 1}

# the datasheet's note under each cell against the constraint decks

# The constraint load is the second of five loads from 0.5 fF to the kit
# flop's largest, 174.9 fF, evenly on a log scale: 0.5 fF x 349.8^(1/4),
# 2.16 fF. The note's slews are read again from the committed setup point
# that the datasheet's constraint rows take.
test datasheet-constraint-load "each flop's note names the slews of its constraint rows and the load that its setup, hold and reset decks put on Q, and inv_1's its delay load alone" -setup {
    set build [fresh_build]
    file copy [file join $::measure_cases results] [file join $build measure]
} -body {
    set notes [dict create]
    set name ""
    foreach line [jisync::datasheet_figures tt_025C_1v80] {
        regexp {^### (\S+) beside } $line -> name
        if {[string match "The load is *" $line]} {
            dict set notes $name $line
        }
    }
    set loads {}
    foreach cell {dfrtp_1 sync2rtp_1 sky130_fd_sc_hd__dfrtp_1} {
        foreach kind {setup hold reset} {
            set deck [jisync::constraint_family [jisync::measure_subject $cell] tt_025C_1v80 netlist.spice $kind]
            if {![regexp -line {^cload q 0 (\S+)p$} [dict get $deck deck] -> load]} {
                error "the $kind deck of $cell puts no load on q"
            }
            lappend loads [format %.2f [expr {1000 * $load}]]
        }
    }
    lassign [jisync::specify_point] - - ci cj
    foreach point [jisync::measured dfrtp_1 tt_025C_1v80 setup] {
        if {[dict get $point i] == $ci && [dict get $point j] == $cj} {
            set slews [list [dict get $point clock_slew] [dict get $point slew]]
        }
    }
    list [lsort -unique $loads] $slews [dict get $notes jisync__dfrtp_1] [dict get $notes jisync__sync2rtp_1] [dict get $notes jisync__inv_1]
} -cleanup {
    restore_build
} -result [list 2.16 {0.5 0.5} \
               "The load is 9.35 fF. Setup, hold, recovery and removal are the middle of their tables, at slews of 0.5 ns on CLK and 0.5 ns on D or RESET_B, searched with 2.16 fF on Q." \
               "The load is 9.35 fF. Setup, hold, recovery and removal are the middle of their tables, at slews of 0.5 ns on CLK and 0.5 ns on D or RESET_B, searched with 2.16 fF on Q." \
               "The load is 9.52 fF."]

# the specify blocks against the Liberty they come from

# The value of GROUP in the timing group of PIN related to RELATED with
# TYPE, in the Liberty TEXT of CELL, at row I and column J
proc liberty_entry {text cell pin related type group i j} {
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set at [string first "pin (\"$pin\")" $body]
    set body [string range $body $at end]
    set next [string first "\n        pin (" $body 1]
    set body [string range $body 0 [expr {$next < 0 ? "end" : $next}]]
    foreach timing [lrange [split [string map [list "timing () \{" \x01] $body] \x01] 1 end] {
        if {[string first "related_pin : \"$related\";" $timing] < 0} continue
        if {$type ne "" && [string first "timing_type : \"$type\";" $timing] < 0} continue
        set at [string first "$group (" $timing]
        if {$at < 0} continue
        set table [string range $timing $at [string first "\}" $timing $at]]
        set rows [regexp -all -inline {"[-0-9., ]+"} [string range $table [string first "values" $table] end]]
        return [lindex [split [string trim [lindex $rows $i] \"] ,] $j]
    }
    error "no $group of $cell $pin from $related ($type)"
}

test specify-from-liberty "every specify delay and constraint of the flops is the tt Liberty's at the stated point" -body {
    set text [join [jisync::read_lines [file join $::jisync_root lib jisync__tt_025C_1v80.lib] "the tt Liberty"] \n]
    set wrong {}
    foreach name {dfrtp_1 sync2rtp_1} {
        set full [jisync::full_name $name]
        set verilog [join [jisync::read_lines [file join $::jisync_root verilog $full.v] "the model"] \n]
        regexp {\(posedge CLK => \(Q \+: D\)\) = \(([-0-9.]+), ([-0-9.]+)\)} $verilog -> rise fall
        regexp {\(negedge RESET_B => \(Q \+: RESET_B\)\) = \(([-0-9.]+), ([-0-9.]+)\)} $verilog -> clear -
        regexp {\$setuphold\(posedge CLK, posedge D, ([-0-9.]+), ([-0-9.]+)\)} $verilog -> setup_rise hold_rise
        regexp {\$setuphold\(posedge CLK, negedge D, ([-0-9.]+), ([-0-9.]+)\)} $verilog -> setup_fall hold_fall
        regexp {\$recrem\(posedge RESET_B, posedge CLK, ([-0-9.]+), ([-0-9.]+)\)} $verilog -> recovery removal
        foreach {value pin related type group i j} [list \
            $rise Q CLK rising_edge cell_rise 2 2 $fall Q CLK rising_edge cell_fall 2 2 \
            $clear Q RESET_B clear cell_fall 2 2 \
            $setup_rise D CLK setup_rising rise_constraint 1 1 $hold_rise D CLK hold_rising rise_constraint 1 1 \
            $setup_fall D CLK setup_rising fall_constraint 1 1 $hold_fall D CLK hold_rising fall_constraint 1 1 \
            $recovery RESET_B CLK recovery_rising rise_constraint 1 1 $removal RESET_B CLK removal_rising rise_constraint 1 1] {
            set entry [liberty_entry $text $full $pin $related $type $group $i $j]
            if {abs($entry - $value) > 0.00006} {
                lappend wrong "$full $pin $type $group: specify $value, Liberty $entry"
            }
        }
    }
    set wrong
} -result {}

# energy booking

# The figures of CELL at CORNER from the committed results, with FILE
# rewritten by the command PATCH, which takes and returns the file's points
proc patched_figures {cell corner file patch} {
    set build [fresh_build]
    file copy [file join $::measure_cases results] [file join $build measure]
    set path [file join $build measure $cell $corner $file]
    set lines [lrange [jisync::read_lines $path "the case results"] 0 0]
    foreach point [{*}$patch [jisync::measured $cell $corner [file rootname $file]]] {
        lappend lines [list $point]
    }
    jisync::write_file $path [join $lines \n]\n
    return [jisync::cell_figures $cell $corner]
}

proc unpatched {points} {
    return $points
}

proc booking_sums {} {
    set sums [dict create]
    foreach line [jisync::read_lines [file join $::measure_cases before_booking sums.txt] "the sums before the booking"] {
        if {[string index $line 0] eq "#"} continue
        dict set sums [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
    return $sums
}

# At inv_1's largest load (0.181 pF) and fastest input, the falling output
# draws almost nothing from VPWR, so its internal energy is about minus
# half of C V^2 (-294 fJ at 1.8 V); all of C V^2 on the rising edge gives
# about zero there, and no half at all gives zero too.
test booking-inv-fall "inv_1's falling energy at its largest load is minus C V^2 / 2 within 5%" -setup {
    set figures [patched_figures inv_1 tt_025C_1v80 tables.txt unpatched]
} -body {
    set load [lindex [dict get $figures loads] end]
    set fall [lindex [dict get [lindex [dict get $figures arcs] 0] fall_power] 0 end]
    set hand [expr {-$load * 1.8 * 1.8 / 2.0}]
    list [expr {abs($fall / $hand - 1) < 0.05}] [format %.3f $hand]
} -cleanup {
    restore_build
} -result {1 -0.294}

test booking-sum "rise plus fall energy of every output arc is that of the old booking within 1%, on the same drawing" -body {
    set wrong {}
    dict for {cell arcs} [dict get [booking_sums] arc] {
        lassign $arcs pin related before
        set name [string map {jisync__ ""} $cell]
        set build [fresh_build]
        file copy [file join $::measure_cases booking_drawing] [file join $build measure]
        set figures [jisync::cell_figures $name tt_025C_1v80]
        foreach arc [dict get $figures arcs] {
            if {[dict get $arc related] ne $related} continue
            foreach rise [dict get $arc rise_power] fall [dict get $arc fall_power] old $before {
                foreach r $rise f $fall o $old {
                    if {abs(($r + $f) / $o - 1) > 0.01} {
                        lappend wrong "$cell from $related: [expr {$r + $f}] against $o"
                    }
                }
            }
        }
    }
    set wrong
} -cleanup {
    restore_build
} -result {}

test booking-energy-per-clock "energy per clock is the old datasheet's within 1%, on the same drawing" -body {
    set wrong {}
    dict for {cell values} [dict get [booking_sums] clock] {
        lassign $values steady toggling
        set build [fresh_build]
        file copy [file join $::measure_cases booking_drawing] [file join $build measure]
        set figures [jisync::cell_figures [string map {jisync__ ""} $cell] tt_025C_1v80]
        foreach what {steady toggling} old [list $steady $toggling] {
            set new [expr {1000 * [dict get $figures energy_per_clock $what]}]
            if {abs($new / $old - 1) > 0.01} {
                lappend wrong "$cell $what: $new fJ against $old"
            }
        }
    }
    set wrong
} -cleanup {
    restore_build
} -result {}

# the clear arc's energy

# The clear arc's energy at the point I J by hand, in pJ, from the fourth
# event of the reset tables and RESET_B's own falling energy at slew I
proc clear_by_hand {figures point} {
    set i [expr {int([dict get $point i])}]
    set own [lindex [dict get $figures pin_energy RESET_B {}] 1 $i]
    set leakage [dict values [dict get $figures leakage]]
    set leak_watts [expr {[tcl::mathop::+ {*}$leakage] / [llength $leakage] * 1e-9}]
    return [expr {(-[dict get $point q_e4] * 1.8 - $leak_watts * [dict get $point window] * 1e-9
                   - [dict get $point load] * 1e-12 * 1.8 * 1.8 / 2.0) * 1e12 - $own}]
}

# the first point's fourth event made the most or the least costly of the
# four, and the slowest or the fastest
proc fourth_event {energy delay points} {
    set first [lindex $points 0]
    set values [lmap k {1 2 3} {dict get $first q_e$k}]
    dict set first q_e4 [expr {$energy eq "most" ? 2 * [tcl::mathfunc::min {*}$values] : 0.5 * [tcl::mathfunc::max {*}$values]}]
    set times [lmap k {1 2 3} {dict get $first d_e$k}]
    dict set first d_e4 [expr {$delay eq "slowest" ? 1.1 * [tcl::mathfunc::max {*}$times] : 0.9 * [tcl::mathfunc::min {*}$times]}]
    return [lreplace $points 0 0 $first]
}

foreach energy {most least} delay {fastest slowest} {
    test clear-energy-$energy "the clear arc's energy is the fourth event's when it costs the $energy and is the $delay" -setup {
        set figures [patched_figures dfrtp_1 tt_025C_1v80 reset_tables.txt [list fourth_event $energy $delay]]
    } -body {
        set point [lindex [jisync::measured dfrtp_1 tt_025C_1v80 reset_tables] 0]
        set arc [lindex [dict get $figures arcs] 1]
        set slowest [tcl::mathfunc::max {*}[lmap k {1 2 3 4} {dict get $point d_e$k}]]
        list [dict get $arc related] [expr {abs([lindex [dict get $arc fall_power] 0 0] - [clear_by_hand $figures $point]) < 1e-9}] \
            [expr {abs([lindex [dict get $arc cell_fall] 0 0] - $slowest * 1e9) < 1e-9}]
    } -cleanup {
        restore_build
    } -result {RESET_B 1 1}
}

# RESET_B's own falling energy at the first slew set above and below the
# fourth event's, so that an arc taken as the pin's less the event's, or
# with the pin's added, shows
proc clear_own {scale points} {
    set out {}
    foreach point $points {
        if {[dict get $point slew] != 0.01} {
            lappend out $point
            continue
        }
        set field [lsearch -inline -glob [dict keys $point] energy:RESET_B:fall:*]
        lappend out [dict replace $point $field [expr {$scale * [dict get $point $field]}]]
    }
    return $out
}

foreach scale {10 -10} order {above below} {
    test clear-energy-own-$order "the clear arc's energy is less RESET_B's own when the pin's lies $order the event's" -setup {
        set figures [patched_figures dfrtp_1 tt_025C_1v80 power.txt [list clear_own $scale]]
    } -body {
        set point [lindex [jisync::measured dfrtp_1 tt_025C_1v80 reset_tables] 0]
        set arc [lindex [dict get $figures arcs] 1]
        set own [lindex [dict get $figures pin_energy RESET_B {}] 1 0]
        set event [expr {[clear_by_hand $figures $point] + $own}]
        list [expr {$own > $event ? "above" : "below"}] \
            [expr {abs([lindex [dict get $arc fall_power] 0 0] - [clear_by_hand $figures $point]) < 1e-9}]
    } -cleanup {
        restore_build
    } -result [list $order 1]
}

# D's energy by clock state

# PIN's level at time T in SCHEDULE, and whether it moves within [FROM, TO]
proc schedule_level {schedule pin t} {
    set level [dict get $schedule start $pin]
    foreach edge [dict get $schedule edges $pin] {
        if {[lindex $edge 0] > $t} break
        set level [lindex $edge 1]
    }
    return $level
}

proc schedule_moves {schedule pin from to} {
    foreach edge [dict get $schedule edges $pin] {
        if {[lindex $edge 0] >= $from && [lindex $edge 0] < $to} {
            return 1
        }
    }
    return 0
}

test pin-energy-states "D's energy is measured once with CLK low and once with CLK high, CLK steady in each window" -body {
    set subject [jisync::measure_subject dfrtp_1]
    set schedule [jisync::power_schedule $subject 2.0 4.0]
    set found {}
    foreach window [dict get $schedule windows] {
        lassign $window kind from to what edge when
        if {$kind ne "pin" || $what ne "D"} continue
        lappend found [list $when $edge [schedule_level $schedule clk $from] [schedule_moves $schedule clk $from $to]]
    }
    set found
} -result {{!CLK rise 0 0} {!CLK fall 0 0} {CLK rise 1 0} {CLK fall 1 0}}

test pin-energy-liberty "D's internal power in the Liberty has a group for each clock state" -setup {
    set figures [patched_figures dfrtp_1 tt_025C_1v80 power.txt unpatched]
} -body {
    set lines [jisync::liberty_pin_figures $figures D input]
    list [dict keys [dict get $figures pin_energy D]] [lsearch -all -inline -glob $lines "*when*"] \
        [llength [lsearch -all -glob $lines "*internal_power*"]]
} -cleanup {
    restore_build
} -result [list {!CLK CLK} [list "                when : \"!CLK\";" "                when : \"CLK\";"] 2]

proc without_d_high {points} {
    return [lmap point $points {
        dict filter $point script {field value} {expr {![string match "*D@CLK:fall*" $field]}}
    }]
}

test pin-energy-missing "a power result with D's rising energy with CLK high and not its falling one fails" -body {
    patched_figures dfrtp_1 tt_025C_1v80 power.txt without_d_high
} -cleanup {
    restore_build
} -returnCodes error -match glob -result "*no fall energy of D when CLK*"

# leakage at the stated gmin

# One state's leakage current of CELL at CORNER, in A, from the operating
# point deck that measure writes, with its gmin replaced by GMIN
proc leakage_at {cell corner state gmin} {
    set subject [jisync::measure_subject $cell]
    set netlist [file join $::jisync_root build extracted [dict get $subject subckt].spice]
    if {![file readable $netlist]} {
        error "$netlist is missing; run make library first"
    }
    set build [fresh_build]
    file copy [file join $::measure_cases results] [file join $build measure]
    set deck [jisync::power_family $subject $corner $netlist leakage]
    set point [lindex [jisync::measured $cell $corner leakage_states] 0]
    set k [lsearch -exact [dict get $deck states] $state]
    if {$k < 0} {
        error "$cell has no leakage state $state"
    }
    set text [dict get [jisync::leakage_op_deck $subject $corner $netlist [dict get $deck states] [dict get $deck nodes] $point $k] deck]
    set text [string map [list "gmin=$::jisync::leakage_gmin" "gmin=$gmin"] $text]
    if {[string first "gmin=$gmin" $text] < 0} {
        error "the leakage deck sets no gmin"
    }
    set run [file join $build run_$gmin]
    jisync::run_families [list [dict create name leakage folder $run deck $text points 1]] 1
    restore_build
    return [dict get [lindex [jisync::read_points [file join $run points.txt] leak 1] 0] leak]
}

proc relative_change {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

test gmin-limit "a change of just over 1% is over the limit, either way round" -body {
    list [expr {[relative_change 1.0102 1.0] > 0.01}] [expr {[relative_change 1.0 1.0102] > 0.01}] \
        [expr {[relative_change 1.0099 1.0] > 0.01}]
} -result {1 1 0}

foreach cell {inv_1 dfrtp_1} state {!A !RESET_B&!CLK&!D&!Q} {
    test gmin-$cell "one state of $cell moves by under 1% when gmin is a thousandth of the stated one" -body {
        set stated [leakage_at $cell tt_025C_1v80 $state $::jisync::leakage_gmin]
        set smaller [leakage_at $cell tt_025C_1v80 $state [expr {$::jisync::leakage_gmin / 1000.0}]]
        expr {[relative_change $stated $smaller] < 0.01}
    } -result 1
}

# ngspice's default gmin puts 1.8 pA beside inv_1's 0.11 pA with A low
test gmin-default "at ngspice's default gmin, inv_1 with A low moves by more than 1%" -body {
    set default [leakage_at inv_1 tt_025C_1v80 !A 1e-12]
    set smaller [leakage_at inv_1 tt_025C_1v80 !A 1e-15]
    expr {[relative_change $default $smaller] > 1.0}
} -result 1

# reuse of a kit cell's results by the key of its netlist

test measured-on-netlist "a kit cell's results are reused only where every corner's key is that of its netlist" -setup {
    set netlist [file join $::jisync_root build extracted sky130_fd_sc_hd__inv_1.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing; run make library first"
    }
    set build [fresh_build]
    set subject [jisync::measure_subject sky130_fd_sc_hd__inv_1]
    foreach corner {tt_025C_1v80 ss_125C_1v60} {
        jisync::write_file [file join $build measure sky130_fd_sc_hd__inv_1 $corner netlist.key] \
            "[jisync::tau_key $netlist sky130_fd_sc_hd__inv_1 $corner $subject]\n"
    }
} -body {
    set both [jisync::measured_on_netlist sky130_fd_sc_hd__inv_1 {tt_025C_1v80 ss_125C_1v60} $netlist]
    jisync::write_file [file join $build measure sky130_fd_sc_hd__inv_1 ss_125C_1v60 netlist.key] "garbled\n"
    set one [jisync::measured_on_netlist sky130_fd_sc_hd__inv_1 {tt_025C_1v80 ss_125C_1v60} $netlist]
    set tt [jisync::measured_on_netlist sky130_fd_sc_hd__inv_1 {tt_025C_1v80} $netlist]
    file delete [file join $build measure sky130_fd_sc_hd__inv_1 tt_025C_1v80 netlist.key]
    list $both $one $tt [jisync::measured_on_netlist sky130_fd_sc_hd__inv_1 {tt_025C_1v80} $netlist]
} -cleanup {
    restore_build
} -result {1 0 1 0}
