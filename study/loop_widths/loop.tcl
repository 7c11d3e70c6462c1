# vectors, loop estimates and ranking of the loop_widths study

# The package's readers of results and LEF serve the study too.
if {[info commands ::jisync::tau_figures] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] jisync.tcl]
}

namespace eval loop {
    variable most_vectors 8
    variable latches {master slave}
    variable reserved {kit full}
    # the area a vector may take: 14% more than the 22 sites of the drawn
    # dfrtp_1 of 5d2d54e
    variable base_sites 22
    variable area_pct 14
}

proc loop::decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# VALUE as a positive, finite decimal number, or an error naming WHAT
proc loop::number {value what} {
    if {![loop::decimal $value] || !($value > 0 && $value < Inf)} {
        error "loop: $what is '$value', not a positive number"
    }
    return $value
}

# SCRIPT run with the package's build folder at DIR/build, where a study
# folder's draw and benches wrote; an error names DIR
proc loop::in_folder {dir script} {
    set saved [jisync::build_dir]
    set ::jisync::build [file join $dir build]
    set failed [catch {uplevel 1 $script} result]
    set ::jisync::build $saved
    if {$failed} {
        error "loop: $dir: [regsub {^(loop|jisync): } $result {}]"
    }
    return $result
}

# vectors

# The entries of PATH in order, each a label and the widths it changes.
# Lines that open with # are comments.
proc loop::vectors {path} {
    variable most_vectors
    variable reserved
    set body ""
    foreach line [jisync::read_lines $path "the vectors"] {
        if {![string match "#*" [string trim $line]]} {
            append body $line \n
        }
    }
    if {[catch {llength $body} count] || $count % 2} {
        error "loop: $path is not a list of labels, each with a width vector"
    }
    set entries {}
    set labels {}
    foreach {label vector} $body {
        if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.+-]*$} $label] || $label in $reserved} {
            error "loop: $path: '$label' cannot name a folder of the study"
        }
        if {$label in $labels} {
            error "loop: $path: label $label is given twice"
        }
        if {[catch {llength $vector} size] || $size % 2} {
            error "loop: $path: the vector of $label is not a dict: $vector"
        }
        set names {}
        foreach {name width} $vector {
            if {$name in $names} {
                error "loop: $path: $label names $name twice"
            }
            if {![loop::decimal $width]} {
                error "loop: $path: width $name of $label is '$width', not a number"
            }
            lappend names $name
        }
        lappend labels $label
        lappend entries [list $label $vector]
    }
    if {![llength $entries] || [llength $entries] > $most_vectors} {
        error "loop: $path holds [llength $entries] vectors; the study takes 1 to $most_vectors"
    }
    return $entries
}

# results

# Each latch's loop estimate in ps at each of CORNERS, from RESULTS, a
# dict of points by corner and latch
proc loop::estimates {results corners} {
    variable latches
    set estimates [dict create]
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            error "loop: no results at $corner"
        }
        foreach latch $latches {
            if {![dict exists $results $corner $latch]} {
                error "loop: the results at $corner hold no $latch latch"
            }
            if {![dict exists $results $corner $latch loop]} {
                error "loop: the $latch latch at $corner has no loop estimate"
            }
            dict set estimates $corner $latch \
                [loop::number [dict get $results $corner $latch loop] "the $latch loop estimate at $corner"]
        }
    }
    return $estimates
}

# loop estimates of CELL at CORNERS from the tau_ss results of the study
# folder DIR
proc loop::folder_estimates {dir cell corners} {
    return [loop::in_folder $dir {
        set results [dict create]
        foreach corner $corners {
            dict set results $corner [jisync::tau_ss_points $cell $corner]
        }
        loop::estimates $results $corners
    }]
}

# ranking

proc loop::tau_eff {master slave} {
    loop::number $master "tau of the master"
    loop::number $slave "tau of the slave"
    return [expr {2.0 / (1.0 / $master + 1.0 / $slave)}]
}

# Loop tau_eff of OURS over the kit flop's at each of CORNERS; both are
# estimates by corner and latch.
proc loop::ratios {ours kit corners} {
    set ratios [dict create]
    foreach corner $corners {
        foreach {who estimates} [list ours $ours "the kit flop" $kit] {
            foreach latch $::loop::latches {
                if {![dict exists $estimates $corner $latch]} {
                    error "loop: $who has no $latch loop estimate at $corner"
                }
            }
        }
        set mine [loop::tau_eff [dict get $ours $corner master] [dict get $ours $corner slave]]
        set theirs [loop::tau_eff [dict get $kit $corner master] [dict get $kit $corner slave]]
        dict set ratios $corner [expr {$mine / $theirs}]
    }
    return $ratios
}

# The worst corner's ratio: the largest of RATIOS over CORNERS, never a mean
proc loop::worst {ratios corners} {
    if {![llength $corners]} {
        error "loop: no corners to judge"
    }
    set worst ""
    foreach corner $corners {
        if {![dict exists $ratios $corner]} {
            error "loop: no ratio at $corner"
        }
        set ratio [loop::number [dict get $ratios $corner] "the ratio at $corner"]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    return $worst
}

# The COUNT labels of least worst-corner ratio, from a dict of ratios by
# label. Equal ratios keep the order of the dict, which is the order of
# vectors.tcl.
proc loop::best {worsts count} {
    set rows {}
    dict for {label ratio} $worsts {
        lappend rows [list $label [loop::number $ratio "the worst-corner ratio of $label"]]
    }
    return [lmap row [lrange [lsort -real -increasing -index 1 $rows] 0 [expr {$count - 1}]] {lindex $row 0}]
}

# area

# Whether a cell of SITES sites keeps within the study's area limit
proc loop::area_ok {sites} {
    set site_width [jisync::rule site_width]
    set row_height [jisync::rule row_height]
    variable base_sites
    variable area_pct
    if {![string is integer -strict $sites] || $sites <= 0} {
        error "loop: a cell of '$sites' sites"
    }
    set most [expr {$base_sites * $site_width * $row_height * (1 + $area_pct / 100.0)}]
    return [expr {$sites * $site_width * $row_height <= $most + 1e-9}]
}

# Sites and area in um^2 of the cell whose LEF is PATH, from its SIZE
proc loop::lef_area {path} {
    set site_width [jisync::rule site_width]
    set row_height [jisync::rule row_height]
    set sizes [dict values [jisync::lef_sizes $path]]
    if {[llength $sizes] != 1} {
        error "loop: $path gives no SIZE of one cell"
    }
    lassign [lindex $sizes 0] width height
    loop::number $width "the width in $path"
    loop::number $height "the height in $path"
    set sites [expr {round($width / $site_width)}]
    if {abs($sites * $site_width - $width) > 1e-6} {
        error "loop: $path: the width $width um is not a whole number of $site_width um sites"
    }
    if {abs($height - $row_height) > 1e-6} {
        error "loop: $path: the height $height um is not the row's $row_height um"
    }
    return [list $sites [expr {$sites * $site_width * $row_height}]]
}

# tables

proc loop::row {cells} {
    return "| [join $cells { | }] |"
}

# The vector that CELL was drawn at in the study folder DIR, from the
# widths line of its schematic
proc loop::drawn_vector {dir cell} {
    return [loop::in_folder $dir {jisync::drawn_vector $cell}]
}

proc loop::footer {run} {
    return [format "Run: wall %.1f min, CPU %.1f min (every process the run waited for), nproc %s, %s, on %s." \
                [dict get $run wall] [dict get $run cpu] [dict get $run nproc] [dict get $run workers] [dict get $run source]]
}

# The loop table of LABELS from the study folder OUT, with the kit flop in
# OUT/kit, as markdown lines
proc loop::loop_table {out cell kit labels corners run} {
    set kit_estimates [loop::folder_estimates [file join $out kit] $kit $corners]
    set header {label vector sites "area um^2"}
    foreach corner $corners {
        lappend header "loop_m $corner" "loop_s $corner" "loop tau_eff $corner" "/ kit $corner"
    }
    lappend header "worst / kit"
    set lines [list [loop::row $header] [loop::row [lrepeat [llength $header] ---]]]

    set worsts [dict create]
    foreach label $labels {
        set dir [file join $out $label]
        set estimates [loop::folder_estimates $dir $cell $corners]
        lassign [loop::lef_area [file join $dir build lef jisync__$cell.lef]] sites area
        if {[catch {
            set ratios [loop::ratios $estimates $kit_estimates $corners]
            set worst [loop::worst $ratios $corners]
        } message]} {
            error "loop: $dir: [regsub {^loop: } $message {}]"
        }
        if {[loop::area_ok $sites]} {
            dict set worsts $label $worst
        }
        set cells [list $label "`[loop::drawn_vector $dir $cell]`" $sites [format %.2f $area]]
        foreach corner $corners {
            set m [dict get $estimates $corner master]
            set s [dict get $estimates $corner slave]
            lappend cells [format %.2f $m] [format %.2f $s] [format %.2f [loop::tau_eff $m $s]] [format %.3f [dict get $ratios $corner]]
        }
        lappend cells [format %.3f $worst]
        lappend lines [loop::row $cells]
    }
    set cells [list "kit" "$kit" - -]
    foreach corner $corners {
        set m [dict get $kit_estimates $corner master]
        set s [dict get $kit_estimates $corner slave]
        lappend cells [format %.2f $m] [format %.2f $s] [format %.2f [loop::tau_eff $m $s]] 1.000
    }
    lappend cells 1.000
    lappend lines [loop::row $cells]

    set best [lmap label [loop::best $worsts 2] {format "%s (%.3f)" $label [dict get $worsts $label]}]
    lappend lines "" "Best by worst-corner ratio within $::loop::area_pct% more area than $::loop::base_sites sites: [join $best {, }]." "" \
        "Loop estimates in ps from the tau_ss family of jisync__$cell, drawn and extracted in build/study/loop_widths/LABEL, and of $kit in build/study/loop_widths/kit. A ratio is loop tau_eff = 2 / (1/loop_m + 1/loop_s) over the kit flop's at the same corner, and the worst is the largest over the corners." \
        "" [loop::footer $run]
    return $lines
}

# figures of the full tau bench of CELL at CORNERS in the study folder DIR
proc loop::folder_figures {dir cell corners} {
    return [loop::in_folder $dir {
        set figures [dict create]
        foreach corner $corners {
            set f [jisync::tau_figures $cell $corner]
            dict set figures $corner [dict create tau_m [dict get $f tau_m] tau_s [dict get $f tau_s] \
                                          tau_eff [dict get $f tau_eff] loop_m [dict get $f master loop] \
                                          loop_s [dict get $f slave loop]]
        }
        set figures
    }]
}

# The full bench's table of LABELS from OUT, with the kit flop in OUT/kit
proc loop::full_table {out cell kit labels corners run} {
    set theirs [loop::folder_figures [file join $out kit] $kit $corners]
    set lines [list [loop::row {label corner "tau_m ps" "tau_s ps" "tau_eff ps" "tau_eff / kit" "loop tau_eff ps"}] \
                   [loop::row [lrepeat 7 ---]]]
    set worsts {}
    foreach label [linsert $labels end kit] {
        set figures [expr {$label eq "kit" ? $theirs : [loop::folder_figures [file join $out $label] $cell $corners]}]
        set ratios [dict create]
        foreach corner $corners {
            set f [dict get $figures $corner]
            dict set ratios $corner [expr {[dict get $f tau_eff] / [dict get $theirs $corner tau_eff]}]
            lappend lines [loop::row [list $label $corner [format %.2f [dict get $f tau_m]] [format %.2f [dict get $f tau_s]] \
                                          [format %.2f [dict get $f tau_eff]] [format %.3f [dict get $ratios $corner]] \
                                          [format %.2f [loop::tau_eff [dict get $f loop_m] [dict get $f loop_s]]]]]
        }
        if {$label ne "kit"} {
            lappend worsts [format "%s %.3f" $label [loop::worst $ratios $corners]]
        }
    }
    lappend lines "" "Worst-corner tau_eff over the kit's: [join $worsts {, }]." "" \
        "tau_m and tau_s are the full tau bench's tail fits (jisync::run_tau, jisync::tau_figures) on jisync__$cell in build/study/loop_widths/full/LABEL and on $kit in build/study/loop_widths/full/kit, and loop tau_eff is the same folders' loop estimate." \
        "" [loop::footer $run]
    return $lines
}

# benches, run in a study folder by tclsh scripts/jisync.tcl

# the tau_ss family of CELL at CORNERS, one ngspice process at a time
proc loop::tau_ss_bench {cell corners} {
    set subject [jisync::measure_subject $cell]
    set netlist [jisync::measure_netlist $cell]
    set jobs [lmap corner $corners {jisync::tau_ss_job $subject $corner $netlist}]
    jisync::run_families $jobs 1
    jisync::keep_results $jobs
}

# The full tau bench of CELL at CORNERS with at most CORES ngspice
# processes, into the folder's build/measure
proc loop::full_bench {cell corners cores} {
    # run_tau takes no count of workers, so jisync::cores is made to give
    # this folder's share.
    proc ::jisync::cores {} [list return $cores]
    jisync::run_tau $cell [jisync::measure_netlist $cell] $corners
}

# entry

# tclsh loop.tcl vectors PATH: the entries, a label and a vector a line, tab between
# tclsh loop.tcl table loop|full OUT CELL KIT LABELS CORNERS RUN: the table into OUT/table.md or OUT/full.md
proc loop::main {words} {
    switch -- [lindex $words 0] {
        vectors {
            foreach entry [loop::vectors [lindex $words 1]] {
                lassign $entry label vector
                puts "$label\t[list {*}$vector]"
            }
        }
        table {
            lassign [lrange $words 1 end] kind out cell kit labels corners run
            set lines [list "<!-- generated by study/loop_widths/run.sh from build/study/loop_widths -->"]
            lappend lines {*}[loop::${kind}_table $out $cell $kit $labels $corners $run]
            set path [file join $out [expr {$kind eq "loop" ? "table.md" : "full.md"}]]
            set f [open $path w]
            puts $f [join $lines \n]
            close $f
        }
        default {
            error "usage: tclsh loop.tcl vectors PATH | table loop|full OUT CELL KIT LABELS CORNERS RUN"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
