# Characterisation of a cell's extracted netlist in ngspice

namespace eval jisync {
    # input slews (20% to 80%) of the constraint tables, in ns
    variable constraint_slews {0.01 0.5 1.5}
    # the load on the output of the constraint searches, by its index in
    # the delay grid's loads
    variable constraint_load 1
    # constraint search: first window, window seeded from a neighbour,
    # resolution and the farthest offset tried, in ns
    variable constraint_first 1.0
    variable constraint_seeded 0.05
    variable constraint_step 0.0005
    variable constraint_reach 3.0
    variable constraint_growths 5
    # clock-to-Q push-out that marks a constraint, and the removal criterion
    variable push_out 1.10
    variable removal_level 0.10
    # settling time after an edge, by process, in ns
    variable settle {tt 2.0 ss 4.0}
    # Transient settings of the benches: the simulator's own step control
    # at reltol 1e-4, with Gear integration, because the trapezoidal rule
    # rang on 30 ps output edges at light loads and misread their slew by a
    # factor of 2. At ngspice's default truncation error (trtol 7) the steps
    # passed over 20 ps edges, which misread their slews by up to 30% and
    # put holds up to 23 ps from a run at reltol 1e-6 and 1 ps steps; a
    # trtol of 0.15 keeps both within 1.5 ps.
    variable tran_options "reltol=1e-4 method=gear trtol=0.15"
    variable table_options $tran_options
    # A constraint sits where the push-out crosses 10%, and the push-out is
    # flat there, so 0.3% of delay moves it by 2 ps: at reltol 1e-4,
    # dfrtp_1's setup of a rising D at ss_125C_1v60 came 2.1 ps above the
    # run at reltol 1e-6, and at 1e-5 within 0.4 ps, for 43% more time.
    variable constraint_options "reltol=1e-5 method=gear trtol=0.15"
    # the second simulation that a stated constraint is checked against
    variable recheck_options "reltol=1e-6 method=gear trtol=0.15"
    variable recheck_step 0.001
    # fast edge of the inputs that a bench does not sweep, in ns
    variable fast_ramp 0.02
    # clock period of the energy-per-clock runs, in ns
    variable energy_period 10.0
    # the clear arc's event whose energy the Liberty gives: the fourth, with
    # CLK and D low, the state in which RESET_B's own energy is measured
    variable clear_energy_event 4
    # gmin of the leakage operating points. ngspice's default of 1e-12 S
    # puts 1.8 pA across each reversed junction at 1.8 V, more than the
    # whole leakage of some states; at 1e-18 a thousandfold smaller gmin
    # moves no state of any cell or kit cell by more than 0.02%
    # (study/leakage_gmin).
    variable leakage_gmin 1e-18
    # families of a cell by its kind
    variable families {
        logic {tables power}
        register {tables reset_tables setup hold reset_constraints power}
    }
}

# subject

# What the benches need to know of CELL: a cell of ours by its short name,
# or a kit cell by its full name, described by the cell of ours that
# names it as kit cell.
proc jisync::measure_subject {cell} {
    if {$cell in $::jisync::library} {
        set name $cell
        set subckt [jisync::full_name $cell]
        set kit 0
    } else {
        set name ""
        foreach candidate $::jisync::library {
            if {[jisync::cell_info $candidate kit] eq $cell} {
                set name $candidate
                break
            }
        }
        if {$name eq ""} {
            error "jisync: '$cell' is neither a cell of the library nor the kit cell of one"
        }
        set subckt $cell
        set kit 1
    }
    set pins [jisync::cell_info $name pins]
    set inputs {}
    set outputs {}
    dict for {pin direction} $pins {
        if {$direction eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }
    set subject [dict create cell $cell name $name subckt $subckt kit $kit \
                     ports [jisync::cell_info $name ports] inputs $inputs outputs $outputs]
    set stages [jisync::register_stages $name]
    if {[llength $stages]} {
        if {$kit && [llength $stages] > 1} {
            error "jisync: $cell stands for $name, whose register has more than one stage"
        }
        set rp [jisync::register_pins $name]
        lassign [dict get $rp clocked_on] clock edge
        lassign [dict get $rp clear] clear level
        if {$edge ne "R" || $level ne "L" || [llength $outputs] != 1} {
            error "jisync: the benches take a register on a rising clock with an active-low clear and one output, not $name"
        }
        # the first stage's node: Q of a flop, q1 of a synchroniser
        set probe [expr {[llength $stages] == 1 ? [string tolower [lindex $outputs 0]] : "xdut.q1"}]
        dict set subject kind register
        dict set subject stages [llength $stages]
        dict set subject clock $clock
        dict set subject data [lindex [dict get $rp next_state] 0]
        dict set subject clear $clear
        dict set subject probe $probe
    } else {
        if {[llength $inputs] != 1 || [llength $outputs] != 1} {
            error "jisync: the benches take a gate of one input and one output, not $name"
        }
        set function [dict get [jisync::cell_info $name function] [lindex $outputs 0]]
        set input [lindex $inputs 0]
        switch -- $function "!$input" {
            set sense negative_unate
        } $input {
            set sense positive_unate
        } default {
            error "jisync: no bench for the function '$function' of $name"
        }
        dict set subject kind logic
        dict set subject sense $sense
    }
    return $subject
}

# Loads of the delay tables: five from 0.5 fF to the kit cell's largest
# load, evenly on a log scale, in pF
proc jisync::measure_loads {subject} {
    set kit_cell [jisync::cell_info [dict get $subject name] kit]
    set most [jisync::kit_max_capacitance $kit_cell]
    set least 0.0005
    set loads {}
    for {set k 0} {$k < 5} {incr k} {
        lappend loads [format %.6g [expr {$least * pow($most / $least, $k / 4.0)}]]
    }
    return $loads
}

# Input slews of the delay tables: five from 0.01 to 1.5 ns, the kit's range
proc jisync::measure_slews {} {
    set slews {}
    for {set k 0} {$k < 5} {incr k} {
        lappend slews [format %.6g [expr {0.01 * pow(150.0, $k / 4.0)}]]
    }
    return $slews
}

proc jisync::kit_liberty {corner} {
    set path [file join [jisync::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    if {![file readable $path]} {
        error "jisync: cannot read the kit's Liberty $path"
    }
    return $path
}

# The largest max_capacitance of the kit cell's output pins, in pF
proc jisync::kit_max_capacitance {kit_cell} {
    set f [open [jisync::kit_liberty tt_025C_1v80]]
    set text [read $f]
    close $f
    set start [string first "cell (\"$kit_cell\")" $text]
    if {$start < 0} {
        error "jisync: the kit's Liberty has no cell $kit_cell"
    }
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set most 0
    foreach {- value} [regexp -all -inline {max_capacitance\s*:\s*([0-9.eE+-]+)} $body] {
        set most [expr {max($most, $value)}]
    }
    if {$most <= 0} {
        error "jisync: the kit's $kit_cell has no max_capacitance"
    }
    return $most
}

# deck text

proc jisync::ns {value} {
    return [format %.6gn $value]
}

# A PWL source on NODE from POINTS, pairs of time and level, each a number
# in ns and V or a parameter expression
proc jisync::pwl_source {name node points} {
    set words {}
    foreach {time level} $points {
        foreach value [list $time $level] {
            lappend words [expr {[string is double -strict $value] ? $value : "{$value}"}]
        }
    }
    return "v$name $node 0 pwl([join $words])"
}

# Points of a waveform from a start level and a list of edges {time level
# ramp}, times and ramps in ns and levels from 0 to 1, each a number or an
# expression of parameters
proc jisync::wave {start edges vdd} {
    set points [list 0 [jisync::level $start $vdd]]
    set before $start
    foreach edge $edges {
        lassign $edge time level ramp
        lappend points "($time)*1e-9" [jisync::level $before $vdd] \
            "($time+$ramp)*1e-9" [jisync::level $level $vdd]
        set before $level
    }
    return $points
}

proc jisync::level {level vdd} {
    if {[string is double -strict $level]} {
        return [expr {$level * $vdd}]
    }
    return "($level)*$vdd"
}

proc jisync::deck_header {subject corner netlist title options} {
    set c [jisync::corner $corner]
    set models [jisync::spice_models]
    if {![file readable $models]} {
        error "jisync: cannot read the models $models"
    }
    set vdd [dict get $c vdd]
    set nodes {}
    foreach port [dict get $subject ports] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            default { lappend nodes [string tolower $port] }
        }
    }
    return [list \
        "* $title of [dict get $subject subckt] at $corner, written by jisync::measure (tcl/measure.tcl)" \
        ".lib $models [dict get $c process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $c temp]" \
        ".options $options" \
        "vvpwr vpwr 0 $vdd" \
        "xdut [join $nodes] [dict get $subject subckt]"]
}

# A point's lines in the .control loop: set the parameters, run, measure,
# write one line, and drop the plot
proc jisync::point_lines {params stop measures line} {
    set lines {}
    dict for {param value} $params {
        lappend lines "alterparam $param = $value"
    }
    lappend lines "reset" [format "tran 10p %s 0 %s" [jisync::ns $stop] [jisync::ns [expr {$stop / 200.0}]]]
    lappend lines {*}$measures
    lappend lines "echo \"$line\" >> points.txt" "destroy all"
    return $lines
}

# The .control part of a deck. SAVE names the vectors that the measures
# read; it follows every reset, which forgets an earlier save, so that a
# plot holds nothing else.
proc jisync::control_lines {body total {save {}}} {
    set lines [list ".control" "set num_threads=1" "set noaskquit" "shell rm -f points.txt"]
    set done 0
    foreach block $body {
        foreach line $block {
            lappend lines $line
            if {[llength $save] && [string trim $line] eq "reset"} {
                regexp {^\s*} $line indent
                lappend lines "${indent}save [join $save]"
            }
        }
        incr done
        lappend lines "echo \"progress $done of $total\""
    }
    lappend lines "quit" ".endc" ".end" ""
    return $lines
}

# A delay from an input's edge to the output's, its 20%-80% slew, and the
# charge drawn from VPWR over a window, as measure lines
proc jisync::edge_measures {key in in_edge in_count out out_edge out_count vdd from to} {
    set mid [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set dir [dict get {R rise F fall} $out_edge]
    if {$out_edge eq "R"} {
        set slew "trig v($out) val=$low rise=$out_count targ v($out) val=$high rise=$out_count"
    } else {
        set slew "trig v($out) val=$high fall=$out_count targ v($out) val=$low fall=$out_count"
    }
    return [list \
        "meas tran d_$key trig v($in) val=$mid [dict get {R rise F fall} $in_edge]=$in_count targ v($out) val=$mid $dir=$out_count" \
        "meas tran s_$key $slew" \
        "meas tran q_$key integ i(vvpwr) from=[jisync::ns $from] to=[jisync::ns $to]"]
}

# families: delay tables

# A delay table point: each edge {- IN_EDGE OUT_EDGE PHASE} of the input
# IN (CLK of a register, whose Nth rise is phase 2(N - 1)) timed to OUT
proc jisync::table_point {kind in out vdd start edges h} {
    set measures {}
    set values {}
    foreach {- in_edge out_edge phase} $edges {
        set key [dict get {R rise F fall} $out_edge]
        set in_count [expr {$kind eq "logic" ? 1 : $phase / 2 + 1}]
        set from [expr {$start + $phase * $h}]
        lappend measures {*}[jisync::edge_measures $key $in $in_edge $in_count $out $out_edge 1 $vdd $from [expr {$from + $h}]]
        dict set values $key "\$&d_$key \$&s_$key \$&q_$key"
    }
    return [list $measures [list [dict get $values rise] [dict get $values fall]]]
}

# A clear arc point: RESET_B's Kth fall at each phase of EVENTS timed to
# Q's Kth fall
proc jisync::clear_point {events clear out vdd start h} {
    set measures {}
    set values {}
    set k 1
    foreach phase $events {
        set from [expr {$start + $phase * $h}]
        lappend measures {*}[jisync::edge_measures e$k $clear F $k $out F $k $vdd $from [expr {$from + $h}]]
        lappend values "\$&d_e$k \$&s_e$k \$&q_e$k"
        incr k
    }
    return [list $measures $values]
}

# The .control blocks of a table bench, one a slew and load, each of
# PHASES phases after START. POINT, a command that takes the phase length
# h, gives the point's measures and the values its line prints.
proc jisync::grid_points {slews loads g start phases point} {
    set body {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            set h [jisync::phase_length $slew $load $g]
            lassign [{*}$point $h] measures values
            set stop [expr {$start + $phases * $h}]
            lappend body [jisync::point_lines [dict create s $slew h $h cl ${load}p] $stop $measures \
                              "point $i $j $slew $load $h [join $values]"]
            incr j
        }
        incr i
    }
    return $body
}

# A bench's phase in ns: the input's ramp, the settling time G and room
# for the load, at 20 ns a pF
proc jisync::phase_length {slew load g} {
    return [format %.4g [expr {$slew / 0.6 + $g + 20.0 * $load}]]
}

proc jisync::tables_family {subject corner netlist} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set g [dict get $::jisync::settle [dict get $c process]]
    set slews [jisync::measure_slews]
    set loads [jisync::measure_loads $subject]
    set lines [jisync::deck_header $subject $corner $netlist "delay tables" $::jisync::table_options]
    set out [string tolower [lindex [dict get $subject outputs] 0]]
    lappend lines ".param s=0.1 h=3 cl=1f" "cload $out 0 {cl}"
    set start 0.2

    if {[dict get $subject kind] eq "logic"} {
        set in [string tolower [lindex [dict get $subject inputs] 0]]
        set rise_out [expr {[dict get $subject sense] eq "positive_unate" ? "R" : "F"}]
        set fall_out [expr {$rise_out eq "R" ? "F" : "R"}]
        lappend lines [jisync::pwl_source $in $in [jisync::wave 0 [list [list $start 1 s/0.6] [list "$start+h" 0 s/0.6]] $vdd]]
        set edges [list rise R $rise_out 0 fall F $fall_out 1]
        set span 2
    } else {
        set n [dict get $subject stages]
        set clock [string tolower [dict get $subject clock]]
        set data [string tolower [dict get $subject data]]
        set clear [string tolower [dict get $subject clear]]
        set f $::jisync::fast_ramp
        # CLK pulses a phase of h each; Q rises at edge n, D falls in the
        # low phase after it, and Q falls at edge 2n
        set clk_edges {}
        for {set k 0} {$k < 2 * $n} {incr k} {
            lappend clk_edges [list "$start+[expr {2 * $k}]*h" 1 s/0.6] [list "$start+[expr {2 * $k + 1}]*h" 0 s/0.6]
        }
        lappend lines [jisync::pwl_source $clock $clock [jisync::wave 0 $clk_edges $vdd]] \
            [jisync::pwl_source $data $data [jisync::wave 1 [list [list "$start+[expr {2 * $n - 1}]*h+h/2" 0 $f]] $vdd]] \
            [jisync::pwl_source $clear $clear [jisync::wave 0 [list [list 0.05 1 $f]] $vdd]]
        set edges [list rise R R [expr {2 * $n - 2}] fall R F [expr {4 * $n - 2}]]
        set span [expr {4 * $n}]
        set in $clock
    }
    set save [list v($in) v($out) i(vvpwr)]

    set point [list jisync::table_point [dict get $subject kind] $in $out $vdd $start $edges]
    set body [jisync::grid_points $slews $loads $g $start $span $point]
    lappend lines {*}[jisync::control_lines $body [llength $body] $save]
    return [dict create deck [join $lines \n] points [llength $body] \
                fields {i j slew load window d_rise s_rise q_rise d_fall s_fall q_fall}]
}

# running

# Run each family's deck in a folder of its own, up to JOBS at once, each
# ngspice in batch mode with one thread. JOBS is a list of dicts with keys
# name, folder, deck and points. Returns a dict of ngspice's output by name,
# and fails after all have ended if any failed.
proc jisync::run_families {jobs {workers 0}} {
    if {$workers <= 0} {
        set workers [jisync::cores]
    }
    jisync::need_tool ngspice
    variable family_costs {}
    variable pool [dict create running 0 failed {}]
    variable family_log
    array unset family_log
    set queue $jobs
    while {[llength $queue] || [dict get $pool running]} {
        while {[llength $queue] && [dict get $pool running] < $workers} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            jisync::start_family $job
        }
        vwait ::jisync::pool_event
    }
    set failed [dict get $pool failed]
    if {[llength $failed]} {
        error "jisync: ngspice failed in [join $failed {, }]"
    }
    return [array get family_log]
}

# Milliseconds now. Magic's interpreter has no clock command, since its
# own clockwise takes the name, so this calls Tcl's clock by its full name.
proc jisync::now_ms {} {
    return [::tcl::clock::milliseconds]
}

proc jisync::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc jisync::start_family {job} {
    variable pool
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    jisync::write_file [file join $folder deck.sp] [dict get $job deck]
    set here [pwd]
    cd $folder
    set channel [open "|env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0 -buffering line
    dict incr pool running
    set ::jisync::family_log([dict get $job name]) ""
    set ::jisync::family_start([dict get $job name]) [jisync::now_ms]
    fileevent $channel readable [list jisync::family_output $channel $job]
}

proc jisync::family_output {channel job} {
    variable pool
    variable family_log
    set name [dict get $job name]
    while {[gets $channel line] >= 0} {
        append family_log($name) "$line\n"
        if {[regexp {^progress (\d+) of (\d+)$} $line -> done total] && ($done % 25 == 0 || $done == $total)} {
            puts "measure: $name $done of $total points"
            flush stdout
        }
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [file join [dict get $job folder] ngspice.log]
    jisync::write_file $log $family_log($name)
    if {$status} {
        dict lappend pool failed "$name (see $log)"
    }
    # runs and seconds of the family, each run an analysis ngspice began
    set runs [regexp -all {Doing analysis at TEMP} $family_log($name)]
    set seconds [expr {([jisync::now_ms] - $::jisync::family_start($name)) / 1000.0}]
    lappend ::jisync::family_costs [list $name $runs $seconds]
    dict incr pool running -1
    set ::jisync::pool_event $name
}

# results

# The lines of a family's points.txt as dicts of FIELDS. A missing file, a
# short run, a line of the wrong length and a value that is no number fail.
proc jisync::read_points {path fields count} {
    set lines [jisync::read_lines $path "the points of a measurement"]
    set points {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $fields]} {
            error "jisync: $path: '$line' has [llength $values] values, not [llength $fields] ([join $fields])"
        }
        set point [dict create kind $kind]
        foreach field $fields value $values {
            if {[string index $field 0] eq "@"} {
                dict set point [string range $field 1 end] $value
                continue
            }
            if {![string is double -strict $value]} {
                error "jisync: $path: $field is '$value', not a number, in '$line'"
            }
            dict set point $field $value
        }
        if {[dict exists $point status] && [dict get $point status] != 0} {
            set why [dict get {1 "no crossing within reach" 2 "a run found no clock edge"} [expr {int([dict get $point status])}]]
            error "jisync: $path: the search in '$line' ended with status [dict get $point status], $why"
        }
        lappend points $point
    }
    if {[llength $points] != $count} {
        error "jisync: $path holds [llength $points] points, not $count"
    }
    return $points
}

# families: the clear arc

# RESET_B falls four times with Q high, once in each side state of CLK and
# D ({CLK D} = 11, 10, 01, 00). The delay table keeps the slowest, and the
# energy table the fourth (clear_energy_event). Each phase
# lasts h, and the register is filled with ones before each event.
proc jisync::reset_schedule {stages} {
    set f $::jisync::fast_ramp
    set clk {}
    set data {}
    set clear [list [list 0.05 1 $f]]
    set events {}
    set p 0
    foreach {clk_state data_state} {1 1 1 0 0 1 0 0} {
        for {set k 1} {$k <= $stages} {incr k} {
            lappend clk [list $p 1]
            incr p
            if {$k < $stages || !$clk_state} {
                lappend clk [list $p 0]
                incr p
            }
        }
        if {!$data_state} {
            lappend data [list $p 0]
            incr p
        }
        lappend clear [list $p 0 measured]
        lappend events $p
        incr p
        lappend clear [list $p 1]
        incr p
        if {$clk_state} {
            lappend clk [list $p 0]
            incr p
        }
        if {!$data_state} {
            lappend data [list $p 1]
            incr p
        }
    }
    return [dict create clk $clk data $data clear $clear events $events phases $p]
}

proc jisync::phase_edges {edges start ramp} {
    set out {}
    foreach edge $edges {
        lassign $edge phase level measured
        if {[string is integer -strict $phase]} {
            set phase "$start+$phase*h"
        }
        lappend out [list $phase $level [expr {$measured eq "measured" ? $ramp : $::jisync::fast_ramp}]]
    }
    return $out
}

proc jisync::reset_tables_family {subject corner netlist} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set g [dict get $::jisync::settle [dict get $c process]]
    set slews [jisync::measure_slews]
    set loads [jisync::measure_loads $subject]
    set out [string tolower [lindex [dict get $subject outputs] 0]]
    set clock [string tolower [dict get $subject clock]]
    set data [string tolower [dict get $subject data]]
    set clear [string tolower [dict get $subject clear]]
    set start 1.0
    set schedule [jisync::reset_schedule [dict get $subject stages]]
    set lines [jisync::deck_header $subject $corner $netlist "clear arc tables" $::jisync::table_options]
    lappend lines ".param s=0.1 h=3 cl=1f" "cload $out 0 {cl}" \
        [jisync::pwl_source $clock $clock [jisync::wave 0 [jisync::phase_edges [dict get $schedule clk] $start s/0.6] $vdd]] \
        [jisync::pwl_source $data $data [jisync::wave 1 [jisync::phase_edges [dict get $schedule data] $start s/0.6] $vdd]] \
        [jisync::pwl_source $clear $clear [jisync::wave 0 [jisync::phase_edges [dict get $schedule clear] $start s/0.6] $vdd]]

    set fields {i j slew load window}
    set k 1
    foreach phase [dict get $schedule events] {
        lappend fields d_e$k s_e$k q_e$k
        incr k
    }
    set point [list jisync::clear_point [dict get $schedule events] $clear $out $vdd $start]
    set body [jisync::grid_points $slews $loads $g $start [dict get $schedule phases] $point]
    lappend lines {*}[jisync::control_lines $body [llength $body] [list v($clear) v($out) i(vvpwr)]]
    return [dict create deck [join $lines \n] points [llength $body] fields $fields]
}

# families: constraints of the first stage

# The lines of one constraint search in the .control loop. The offset c,
# in ns, passes at and above the constraint; the search bisects [LO, HI]
# to the step, and when a side of the window was never seen it runs that
# side, and widens the window while the verdict there is the wrong one. A
# window that reaches past the reach with no crossing ends with status 1,
# and a run whose clock edge was not found ends with status 2.
proc jisync::search_lines {lo hi run verdict line} {
    set step $::jisync::constraint_step
    set reach $::jisync::constraint_reach
    set lines [list \
        "let lo = $lo" "let hi = $hi" "let width = hi - lo" \
        "let lo_seen = 0" "let hi_seen = 0" "let growths = 0" "let runs = 0" "let status = 0" \
        "while 1" \
        "  let mode = 0" \
        "  if (hi - lo) gt $step" \
        "    let x = (lo + hi) / 2" \
        "  else" \
        "    if hi_seen eq 0" \
        "      let x = hi" \
        "      let mode = 1" \
        "    else" \
        "      if lo_seen eq 0" \
        "        let x = lo" \
        "        let mode = 2" \
        "      else" \
        "        break" \
        "      end" \
        "    end" \
        "  end" \
        "  set xs = \"\$&x\"" \
        "  alterparam c = \$xs" \
        "  reset"]
    foreach line_of_run $run {
        lappend lines "  $line_of_run"
    }
    foreach line_of_verdict $verdict {
        lappend lines "  $line_of_verdict"
    }
    lappend lines \
        "  set verdict = \"\$&pass\"" \
        "  set sane = \"\$&sane\"" \
        "  destroy all" \
        "  let runs = runs + 1" \
        "  if \$sane eq 0" \
        "    let status = 2" \
        "    break" \
        "  end" \
        "  if \$verdict" \
        "    if mode eq 2" \
        "      let hi = lo" \
        "      let hi_seen = 1" \
        "      let lo = lo - width" \
        "      let width = 2 * width" \
        "      let growths = growths + 1" \
        "    else" \
        "      let hi = x" \
        "      let hi_seen = 1" \
        "    end" \
        "  else" \
        "    if mode eq 1" \
        "      let lo = hi" \
        "      let lo_seen = 1" \
        "      let hi = hi + width" \
        "      let width = 2 * width" \
        "      let growths = growths + 1" \
        "    else" \
        "      let lo = x" \
        "      let lo_seen = 1" \
        "    end" \
        "  end" \
        "  if (growths gt $::jisync::constraint_growths) or (lo lt -$reach) or (hi gt $reach)" \
        "    let status = 1" \
        "    break" \
        "  end" \
        "end" \
        "echo \"$line \$&hi \$&runs \$&status\" >> points.txt"
    return $lines
}

# Times of the constraint benches in ns: a preset edge e0, and the
# constrained edge e1 with room before it for the farthest offset
proc jisync::constraint_times {g} {
    set t0 1.0
    set t1 [expr {$t0 + 2 * $g + $::jisync::constraint_reach + 1.5}]
    return [dict create t0 $t0 t0_fall [expr {$t0 + $g}] middle [expr {$t0 + 1.5 * $g}] t1 $t1]
}

# The window of search (i, j) as its centre and half width, in ns: the
# first point takes the whole first window, the rest are seeded from the
# grid points searched before them, a row's first from the row before, and
# the others from the point before in the row shifted as the row before it
# shifted. The windows of the first row and column are as wide as a row
# moved at ss_125C_1v60, where narrower ones missed and widened at a cost
# of ten runs.
proc jisync::constraint_seed {i j} {
    set first [expr {$::jisync::constraint_first / 2.0}]
    set seeded [expr {$::jisync::constraint_seeded / 2.0}]
    if {$i == 0} {
        switch -- $j {
            0 { return [list 0 $first] }
            1 { return [list g_0_0 [expr {$first / 2.5}]] }
            default { return [list "(2 * g_0_[expr {$j - 1}] - g_0_[expr {$j - 2}])" $first] }
        }
    }
    set up [expr {$i - 1}]
    if {$j == 0} {
        return [list g_${up}_0 [expr {12 * $seeded}]]
    }
    set left [expr {$j - 1}]
    return [list "(g_${up}_$j + g_${i}_$left - g_${up}_$left)" $seeded]
}

# One family of constraint searches. KIND is setup, hold or reset; each
# point is a direction (the data edge, or recovery and removal) and a pair
# of clock and constrained slews. With PROBE, a dict of direction, i, j and
# offsets (and optionally options and step, the transient's settings and
# largest step), the family runs no search: it runs that point's bench at
# each offset and prints what the verdict reads.
proc jisync::constraint_family {subject corner netlist kind {probe {}}} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set mid [expr {0.5 * $vdd}]
    set g [dict get $::jisync::settle [dict get $c process]]
    set reach $::jisync::constraint_reach
    set f $::jisync::fast_ramp
    set out [string tolower [lindex [dict get $subject outputs] 0]]
    set clock [string tolower [dict get $subject clock]]
    set data [string tolower [dict get $subject data]]
    set clear [string tolower [dict get $subject clear]]
    set node [dict get $subject probe]
    set times [jisync::constraint_times $g]
    dict with times {}
    set edge "$t1+sc/1.2"
    set load [lindex [jisync::measure_loads $subject] $::jisync::constraint_load]

    set options $::jisync::constraint_options
    if {[dict exists $probe options]} {
        set options [dict get $probe options]
    }
    set lines [jisync::deck_header $subject $corner $netlist "$kind constraints" $options]
    # The preset edge e0 sets the node high for the falling data edges. The
    # reset benches start from the operating point with RESET_B low and
    # have no e0: a clock pulse under reset left charge on the feedback
    # stack, and the master then took RESET_B's release 25 ps or more sooner.
    set clock_edges [list [list $t0 1 $f] [list $t0_fall 0 $f] [list $t1 1 sc/0.6]]
    if {$kind eq "reset"} {
        set clock_edges [list [list $t1 1 sc/0.6]]
    }
    lappend lines ".param sc=0.1 sd=0.1 c=0 dr=1 sg=1" "cload $out 0 ${load}p" \
        [jisync::pwl_source $clock $clock [jisync::wave 0 $clock_edges $vdd]]
    switch -- $kind {
        setup {
            lappend lines [jisync::pwl_source $data $data [jisync::wave 1-dr [list [list "$edge-c-sd/1.2" dr sd/0.6]] $vdd]] \
                [jisync::pwl_source $clear $clear [jisync::wave 0 [list [list 0.05 1 $f]] $vdd]]
            set directions {rise 1 fall 0}
        }
        hold {
            lappend lines [jisync::pwl_source $data $data [jisync::wave dr [list [list $middle 1-dr $f] [list "$edge+c-sd/1.2" dr sd/0.6]] $vdd]] \
                [jisync::pwl_source $clear $clear [jisync::wave 0 [list [list 0.05 1 $f]] $vdd]]
            set directions {rise 1 fall 0}
        }
        reset {
            lappend lines [jisync::pwl_source $data $data [jisync::wave 1 {} $vdd]] \
                [jisync::pwl_source $clear $clear [jisync::wave 0 [list [list "$edge+sg*c-sd/1.2" 1 sd/0.6]] $vdd]]
            set directions {recovery -1 removal 1}
        }
        default {
            error "jisync: no constraint family '$kind'"
        }
    }

    set slews $::jisync::constraint_slews
    set body {}
    foreach {direction value} $directions {
        set param [expr {$kind eq "reset" ? "sg" : "dr"}]
        # the node's level after e1
        switch -- $kind/$direction {
            setup/rise - reset/recovery - reset/removal - hold/fall { set final 1 }
            default { set final 0 }
        }
        if {$kind eq "reset" && $direction eq "removal"} {
            set final 0
        }
        set i 0
        foreach sc $slews {
            if {[dict size $probe] && ($direction ne [dict get $probe direction] || $i != [dict get $probe i])} {
                incr i
                continue
            }
            set stop [format %.4g [expr {$t1 + $sc / 0.6 + $reach + [lindex $slews end] / 0.6 + 2 * $g}]]
            set tmax [expr {$stop / 400.0}]
            if {[dict exists $probe step]} {
                set tmax [dict get $probe step]
            }
            set tran [format "tran %s %s 0 %s" [jisync::ns [expr {min(0.01, $tmax)}]] [jisync::ns $stop] [jisync::ns $tmax]]
            set test [expr {$final ? "gt" : "lt"}]
            set measures [list "let tclk = -1" "let tq = -1" "let vend = -1" "let vmax = -1" \
                              "meas tran tclk when v($clock)=$mid rise=[expr {$kind eq "reset" ? 1 : 2}]" \
                              "meas tran tq when v($node)=$mid cross=1 from=[jisync::ns $t1]" \
                              "meas tran vend find v($node) at=[jisync::ns [expr {$stop - 0.05}]]" \
                              "meas tran vmax max v($node) from=[jisync::ns $t1] to=[jisync::ns [expr {$stop - 0.05}]]"]
            set block [list "alterparam $param = $value" "alterparam sc = $sc" "set d0s = \"0\""]
            if {$direction ne "removal"} {
                # the settled delay, from the farthest offset
                lappend block "alterparam sd = [lindex $slews 0]" "alterparam c = $reach" "reset" $tran {*}$measures \
                    "let d0 = tq - tclk" \
                    "let sane = (tclk gt 0) and (tq gt 0) and (vend $test $mid)" \
                    "set d0s = \"\$&d0\"" "set sane = \"\$&sane\"" "destroy all" \
                    "if \$sane eq 0" "  echo \"settled $direction $i failed\" >> points.txt" "end"
                set verdict [list "let pass = (tq gt 0) and ((tq - tclk) le $::jisync::push_out * \$d0s) and (vend $test $mid)" \
                                 "let sane = tclk gt 0"]
            } else {
                set verdict [list "let pass = vmax lt [expr {$::jisync::removal_level * $vdd}]" \
                                 "let sane = tclk gt 0"]
            }
            set j 0
            foreach sd $slews {
                lappend block "alterparam sd = $sd"
                if {[dict size $probe]} {
                    if {$j == [dict get $probe j]} {
                        foreach offset [dict get $probe offsets] {
                            lappend block "alterparam c = $offset" "reset" $tran {*}$measures \
                                "echo \"probe $direction $offset \$&tclk \$&tq \$&vend \$&vmax \$d0s\" >> points.txt" "destroy all"
                        }
                        lappend body $block
                        set block {}
                    }
                    incr j
                    continue
                }
                lassign [jisync::constraint_seed $i $j] centre half
                # the next searches start from this one's result
                lappend block {*}[jisync::search_lines "$centre - $half" "$centre + $half" [list $tran {*}$measures] $verdict \
                                      "point $direction $i $j $sc $sd"] "let g_${i}_$j = hi"
                incr j
                lappend body $block
                set block {}
            }
            incr i
        }
    }
    if {[dict size $probe]} {
        lappend lines {*}[jisync::control_lines $body [llength $body] [list v($clock) v($node)]]
        return [dict create deck [join $lines \n] points [llength [dict get $probe offsets]] \
                    fields {@direction c tclk tq vend vmax d0}]
    }
    set searches [expr {[llength $directions] / 2 * [llength $slews] ** 2}]
    lappend lines {*}[jisync::control_lines $body [llength $body] [list v($clock) v($node)]]
    return [dict create deck [join $lines \n] points $searches fields {@direction i j clock_slew slew value runs status}]
}

# families: power, leakage and pin capacitance

# Move PIN to VALUE at T with a fast edge, in the caller's dicts of edges
# and levels, unless it is there already; says whether it moved
proc jisync::drive {edges_name level_name pin value t} {
    upvar 1 $edges_name edges $level_name level
    if {[dict get $level $pin] == $value} {
        return 0
    }
    dict lappend edges $pin [list $t $value $::jisync::fast_ramp]
    dict set level $pin $value
    return 1
}

# One waveform of every input and the windows to measure, in ns. The run
# holds the leakage states, each input's toggles at slew s (pin charge and
# internal energy), and for a register a run of clocks with D steady and one
# with D toggling every period.
proc jisync::power_schedule {subject g plateau} {
    set f $::jisync::fast_ramp
    set w [expr {1.5 / 0.6 + $g}]
    set tail [expr {$plateau / 4.0}]
    set t 1.0
    set edges [dict create]
    set windows {}
    foreach pin [dict get $subject inputs] {
        dict set edges [string tolower $pin] {}
    }
    if {[dict get $subject kind] eq "logic"} {
        set a [string tolower [lindex [dict get $subject inputs] 0]]
        set pin [lindex [dict get $subject inputs] 0]
        set start [dict create $a 0]
        foreach level {0 1} {
            if {$level} {
                dict lappend edges $a [list $t 1 $f]
            }
            set t [expr {$t + $plateau}]
            lappend windows [list leak [expr {$t - $tail}] $t [expr {$level ? $pin : "!$pin"}]]
        }
        dict lappend edges $a [list $t 0 $f]
        set t [expr {$t + $g}]
        foreach level {1 0} edge {rise fall} {
            dict lappend edges $a [list $t $level s/0.6]
            lappend windows [list pin $t [expr {$t + $w}] $pin $edge]
            set t [expr {$t + $w}]
        }
        return [dict create start $start edges $edges windows $windows stop $t]
    }

    set n [dict get $subject stages]
    set clock [string tolower [dict get $subject clock]]
    set data [string tolower [dict get $subject data]]
    set clear [string tolower [dict get $subject clear]]
    set CLK [dict get $subject clock]
    set D [dict get $subject data]
    set RB [dict get $subject clear]
    set Q [lindex [dict get $subject outputs] 0]
    set start [dict create $clock 0 $data 0 $clear 0]
    set level [dict create $clock 0 $data 0 $clear 0]
    set step [expr {$g + 0.5}]
    # leakage: RESET_B low in four states of CLK and D
    foreach {c d} {0 0 0 1 1 1 1 0} {
        jisync::drive edges level $clock $c $t
        jisync::drive edges level $data $d $t
        set t [expr {$t + $plateau}]
        lappend windows [list leak [expr {$t - $tail}] $t [jisync::state_when [list 0 $RB $c $CLK $d $D 0 $Q]]]
    }
    jisync::drive edges level $clock 0 $t
    jisync::drive edges level $data 0 $t
    dict lappend edges $clear [list $t 1 $f]
    set t [expr {$t + $step}]
    # leakage: Q filled with each level, then CLK and D in four states;
    # CLK rises only while D equals Q, so Q keeps its level
    foreach q {0 1} {
        if {[jisync::drive edges level $data $q $t]} {
            set t [expr {$t + $step}]
        }
        for {set k 0} {$k < $n} {incr k} {
            dict lappend edges $clock [list $t 1 $f] [list [expr {$t + $step}] 0 $f]
            set t [expr {$t + 2 * $step}]
        }
        foreach {c d} [list 0 $q 0 [expr {!$q}] 1 $q 1 [expr {!$q}]] {
            if {$c && ![dict get $level $clock]} {
                if {[jisync::drive edges level $data $q $t]} {
                    set t [expr {$t + $step}]
                }
                jisync::drive edges level $clock 1 $t
                set t [expr {$t + $step}]
            }
            jisync::drive edges level $data $d $t
            set t [expr {$t + $plateau}]
            lappend windows [list leak [expr {$t - $tail}] $t [jisync::state_when [list 1 $RB $c $CLK $d $D $q $Q]]]
        }
        if {[jisync::drive edges level $data $q $t]} {
            set t [expr {$t + $step}]
        }
        dict lappend edges $clock [list $t 0 $f]
        dict set level $clock 0
        set t [expr {$t + $step}]
    }
    # Q is now 1 with D 1: empty the register, then toggle each input at
    # slew s with Q steady at 0
    dict lappend edges $data [list $t 0 $f]
    set t [expr {$t + $step}]
    for {set k 0} {$k < $n} {incr k} {
        dict lappend edges $clock [list $t 1 $f] [list [expr {$t + $step}] 0 $f]
        set t [expr {$t + 2 * $step}]
    }
    foreach pin [list $clock $data $clear] name [list $CLK $D $RB] first {1 1 0} when [list {} !$CLK {}] {
        foreach value [list $first [expr {!$first}]] {
            dict lappend edges $pin [list $t $value s/0.6]
            lappend windows [list pin $t [expr {$t + $w}] $name [expr {$value ? "rise" : "fall"}] $when]
            set t [expr {$t + $w}]
        }
    }
    # D again with CLK high, where the master holds and only D's own
    # gates switch
    dict lappend edges $clock [list $t 1 $f]
    set t [expr {$t + $step}]
    foreach value {1 0} {
        dict lappend edges $data [list $t $value s/0.6]
        lappend windows [list pin $t [expr {$t + $w}] $D [expr {$value ? "rise" : "fall"}] $CLK]
        set t [expr {$t + $w}]
    }
    dict lappend edges $clock [list $t 0 $f]
    set t [expr {$t + $step}]
    # energy per clock, D steady at 0, then D toggling in each low phase
    set period $::jisync::energy_period
    foreach toggling {0 1} {
        set periods 6
        for {set k 0} {$k < $periods} {incr k} {
            set rise [expr {$t + $k * $period}]
            dict lappend edges $clock [list $rise 1 $f] [list [expr {$rise + $period / 2.0}] 0 $f]
            if {$toggling} {
                dict lappend edges $data [list [expr {$rise + 0.75 * $period}] [expr {($k + 1) % 2}] $f]
            }
        }
        set from [expr {$t + 2 * $period - 0.25 * $period}]
        lappend windows [list clock $from [expr {$from + 4 * $period}] [expr {$toggling ? "toggling" : "steady"}]]
        set t [expr {$t + $periods * $period}]
    }
    return [dict create start $start edges $edges windows $windows stop $t]
}

# A Liberty when-string from pairs of level and pin
proc jisync::state_when {pairs} {
    set terms {}
    foreach {level pin} $pairs {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Leakage needs long plateaus and tight tolerances, because at the usual
# reltol the capacitive currents' error alone is a few nA; the other
# windows run at the usual settings, one point a slew.
proc jisync::power_family {subject corner netlist {part power} {load ""}} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set g [dict get $::jisync::settle [dict get $c process]]
    set out [string tolower [lindex [dict get $subject outputs] 0]]
    if {$load eq ""} {
        set load [lindex [jisync::measure_loads $subject] 2]
    }
    if {$part eq "leakage"} {
        set schedule [jisync::power_schedule $subject $g 40.0]
        set options "reltol=1e-6 vntol=1e-9 abstol=1e-15 method=gear"
        set kinds {leak}
        set slews [lindex [jisync::measure_slews] 2]
        set tmax 2.0
    } else {
        set schedule [jisync::power_schedule $subject $g [expr {$g + 2.0}]]
        set options $::jisync::tran_options
        set kinds {pin clock}
        set slews [jisync::measure_slews]
        set tmax ""
    }
    set lines [jisync::deck_header $subject $corner $netlist "$part" $options]
    lappend lines ".param s=0.1" "cload $out 0 ${load}p"
    dict for {pin edges} [dict get $schedule edges] {
        lappend lines [jisync::pwl_source $pin $pin [jisync::wave [dict get $schedule start $pin] $edges $vdd]]
    }
    set stop [dict get $schedule stop]
    set measures {}
    set values {}
    set fields {slew}
    set states {}
    set nodes [jisync::netlist_nodes $netlist [dict get $subject subckt] [dict get $subject inputs]]
    set save {}
    if {$part eq "leakage"} {
        foreach node $nodes {
            lappend save [expr {[lsearch -exact -nocase [dict get $subject outputs] $node] >= 0 ? "v($node)" : "v(xdut.$node)"}]
        }
    } else {
        lappend save i(vvpwr) {*}[lmap pin [dict get $subject inputs] {string cat "i(v[string tolower $pin])"}]
    }
    set k 0
    foreach window [dict get $schedule windows] {
        lassign $window kind from to what edge when
        if {$kind ni $kinds} continue
        set name m$k
        set range "from=[jisync::ns $from] to=[jisync::ns $to]"
        switch -- $kind {
            leak {
                set state [llength $states]
                lappend states $what
                set values_of_state {}
                foreach node $nodes {
                    set probe [expr {[lsearch -exact -nocase [dict get $subject outputs] $node] >= 0 ? $node : "xdut.$node"}]
                    lappend measures "meas tran ${name}_$node find v($probe) at=[jisync::ns $to]"
                    lappend values_of_state "\$&${name}_$node"
                    lappend fields "node:$state:$node"
                }
                lappend values {*}$values_of_state
                incr k
                continue
            }
            pin {
                set pin [string tolower $what]
                lappend measures "meas tran ${name}p integ i(v$pin) $range" "meas tran $name integ i(vvpwr) $range"
                lappend values "\$&${name}p"
                set label [expr {$when eq "" ? $what : "$what@$when"}]
                lappend fields "charge:$label:$edge" "energy:$label:$edge:[expr {$to - $from}]"
            }
            clock {
                lappend measures "meas tran $name integ i(vvpwr) $range"
                lappend fields "clock:$what:[expr {$to - $from}]"
            }
        }
        lappend values "\$&$name"
        incr k
    }
    set body {}
    foreach slew $slews {
        set point [jisync::point_lines [dict create s $slew] $stop $measures "point $slew [join $values]"]
        if {$tmax ne ""} {
            set point [lmap line $point {
                expr {[string match "tran *" $line] ? [format "tran 10p %s 0 %s" [jisync::ns $stop] [jisync::ns $tmax]] : $line}
            }]
        }
        lappend body $point
    }
    lappend lines {*}[jisync::control_lines $body [llength $body] $save]
    return [dict create deck [join $lines \n] points [llength $body] fields $fields states $states nodes $nodes]
}

# The nodes of SUBCKT in NETLIST that no input drives: its inner nets and
# its outputs, in the order they first appear
proc jisync::netlist_nodes {netlist subckt inputs} {
    set inside 0
    set nodes {}
    set skip [concat $inputs {VGND VNB VPB VPWR}]
    foreach line [jisync::read_lines $netlist "the extracted netlist"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            return $nodes
        }
        switch -glob -- $first {
            x* { set terminals [lrange $words 1 4] }
            c* - r* { set terminals [lrange $words 1 2] }
            default { error "jisync: $netlist: cannot read the line '$line' of $subckt" }
        }
        foreach node $terminals {
            if {$node ni $skip && [string tolower $node] ni $nodes} {
                lappend nodes [string tolower $node]
            }
        }
    }
    error "jisync: $netlist holds no complete subckt $subckt"
}

# The second step of leakage: one operating point of a copy of the cell
# for each of the states INDICES, each with its inputs at the state's levels,
# its own supply, and nodesets at the node voltages that the first step's
# transient reached in that state, so that each copy settles in its state.
proc jisync::leakage_op_deck {subject corner netlist states nodes point indices} {
    set c [jisync::corner $corner]
    set vdd [dict get $c vdd]
    set models [jisync::spice_models]
    set lines [list "* leakage states of [dict get $subject subckt] at $corner, written by jisync::measure (tcl/measure.tcl)" \
                   ".lib $models [dict get $c process]" ".include [file normalize $netlist]" ".temp [dict get $c temp]"]
    foreach k $indices {
        set state [lindex $states $k]
        set levels [dict create]
        foreach term [split $state &] {
            if {[string index $term 0] eq "!"} {
                dict set levels [string range $term 1 end] 0
            } else {
                dict set levels $term 1
            }
        }
        set ports {}
        foreach port [dict get $subject ports] {
            switch -- $port {
                VPWR - VPB { lappend ports vpwr$k }
                VGND - VNB { lappend ports 0 }
                default {
                    set node [string tolower $port]_$k
                    lappend ports $node
                    if {$port in [dict get $subject inputs]} {
                        if {![dict exists $levels $port]} {
                            error "jisync: the leakage state '$state' sets no level on $port"
                        }
                        lappend lines "v${node} $node 0 [expr {[dict get $levels $port] * $vdd}]"
                    }
                }
            }
        }
        lappend lines "vvpwr$k vpwr$k 0 $vdd" "x$k [join $ports] [dict get $subject subckt]"
        set sets {}
        foreach node $nodes {
            set field node:$k:$node
            if {![dict exists $point $field]} {
                error "jisync: the first step of leakage holds no voltage of $node in state $k"
            }
            set value [dict get $point $field]
            set output [lsearch -exact -nocase [dict get $subject outputs] $node]
            if {$output >= 0} {
                lappend sets "v([string tolower [lindex [dict get $subject outputs] $output]]_$k)=$value"
            } else {
                lappend sets "v(x$k.$node)=$value"
            }
        }
        lappend lines ".nodeset [join $sets]"
    }
    set currents [lmap k $indices {string cat "\$&i(vvpwr$k)"}]
    lappend lines ".options gmin=$::jisync::leakage_gmin" ".control" "set num_threads=1" "set noaskquit" "shell rm -f points.txt" "op" \
        "echo \"point [join $currents]\" >> points.txt" "echo \"progress 1 of 1\"" "quit" ".endc" ".end" ""
    return [dict create deck [join $lines \n] points 1 fields [lmap k $indices {string cat leak:[lindex $states $k]}]]
}

# entry

proc jisync::measure_netlist {cell} {
    set subckt [dict get [jisync::measure_subject $cell] subckt]
    return [file join [jisync::build_dir extracted] $subckt.spice]
}

# The family's deck for CELL at CORNER
proc jisync::family_deck {subject corner netlist family} {
    switch -- $family {
        tables { return [jisync::tables_family $subject $corner $netlist] }
        reset_tables { return [jisync::reset_tables_family $subject $corner $netlist] }
        setup - hold { return [jisync::constraint_family $subject $corner $netlist $family] }
        reset_constraints { return [jisync::constraint_family $subject $corner $netlist reset] }
        power { return [jisync::power_family $subject $corner $netlist power] }
        leakage_states { return [jisync::power_family $subject $corner $netlist leakage] }
    }
    error "jisync: no measurement family '$family'"
}

proc jisync::cell_families {subject} {
    set families [dict get $::jisync::families [dict get $subject kind]]
    return [linsert $families end leakage_states]
}

# whether CELL's results at every one of CORNERS carry the key of NETLIST
# (by default its extracted netlist), the corner and the bench code
proc jisync::measured_on_netlist {cell corners {netlist ""}} {
    set subject [jisync::measure_subject $cell]
    if {$netlist eq ""} {
        set netlist [jisync::measure_netlist $cell]
    }
    foreach corner $corners {
        set key [jisync::tau_key $netlist [dict get $subject subckt] $corner $subject]
        if {![jisync::key_matches [file join [jisync::measure_dir $cell $corner] netlist.key] $key]} {
            return 0
        }
    }
    return 1
}

proc jisync::measure_dir {cell corner} {
    return [jisync::build_dir measure $cell $corner]
}

# Jobs of CELL at each corner: one a family, each in its own run folder,
# its result to build/measure/CELL/CORNER/FAMILY.txt
proc jisync::measure_jobs {cell corners} {
    set subject [jisync::measure_subject $cell]
    set netlist [jisync::measure_netlist $cell]
    if {![file readable $netlist]} {
        error "jisync: no extracted netlist $netlist"
    }
    set jobs {}
    foreach corner $corners {
        set families [jisync::cell_families $subject]
        # a corner of tau alone, such as the cold one
        if {[dict exists [jisync::corner $corner] families]} {
            set families {}
        }
        set dir [jisync::measure_dir $cell $corner]
        file delete -force [file join $dir netlist.key]
        if {[dict get $subject kind] eq "register"} {
            lappend jobs [jisync::tau_ss_job $subject $corner $netlist]
        }
        foreach family $families {
            set deck [jisync::family_deck $subject $corner $netlist $family]
            file delete -force [file join $dir $family.txt] [file join $dir leakage.txt]
            set job [dict create name $cell/$corner/$family folder [file join $dir run $family] \
                         deck [dict get $deck deck] points [dict get $deck points] fields [dict get $deck fields] \
                         result [file join $dir $family.txt]]
            if {$family eq "leakage_states"} {
                dict set job then [list $subject $corner $netlist [dict get $deck states] [dict get $deck nodes] [file join $dir run leakage] [file join $dir leakage.txt]]
            }
            lappend jobs $job
        }
    }
    return $jobs
}

# Check each job's points and write them as its family's result file; a
# family whose points are short or garbled writes nothing and fails.
proc jisync::keep_results {jobs} {
    set failed {}
    foreach job $jobs {
        set points [file join [dict get $job folder] points.txt]
        if {[catch {jisync::read_points $points [dict get $job fields] [dict get $job points]} result]} {
            lappend failed "[dict get $job name]: $result"
            continue
        }
        set lines [list "# [dict get $job name], written by jisync::measure (tcl/measure.tcl)"]
        foreach point $result {
            lappend lines [list $point]
        }
        jisync::write_file [dict get $job result] [join $lines \n]\n
    }
    if {[llength $failed]} {
        error "jisync: measurement failed:\n[join $failed \n]"
    }
}

# Each family's ngspice runs and its seconds, one thread each, added to
# build/measure/costs.tsv by cell, corner and family
proc jisync::write_costs {costs} {
    set path [jisync::build_dir measure costs.tsv]
    set rows [dict create]
    if {[file readable $path]} {
        foreach line [jisync::read_lines $path "the measurement costs"] {
            set fields [split $line \t]
            if {[llength $fields] == 3 && [lindex $fields 0] ne "family"} {
                dict set rows [lindex $fields 0] [lrange $fields 1 2]
            }
        }
    }
    set now [dict create]
    foreach cost $costs {
        lassign $cost name runs seconds
        regsub {_\d+$} $name "" family
        if {[dict exists $now $family]} {
            lassign [dict get $now $family] before_runs before_seconds
            set runs [expr {$runs + $before_runs}]
            set seconds [expr {$seconds + $before_seconds}]
        }
        dict set now $family [list $runs $seconds]
    }
    dict for {family cost} $now {
        lassign $cost runs seconds
        dict set rows $family [list $runs [format %.1f $seconds]]
    }
    set lines [list "family\truns\tseconds"]
    foreach family [lsort [dict keys $rows]] {
        lappend lines [join [concat $family [dict get $rows $family]] \t]
    }
    jisync::write_file $path [join $lines \n]\n
}

# Jobs that share a result file each hold some fields of one point; the
# point they make together is that file's one line.
proc jisync::merge_results {jobs} {
    set merged [dict create]
    set failed {}
    foreach job $jobs {
        set points [file join [dict get $job folder] points.txt]
        if {[catch {jisync::read_points $points [dict get $job fields] 1} result]} {
            lappend failed "[dict get $job name]: $result"
            continue
        }
        dict set merged [dict get $job result] [dict merge [expr {[dict exists $merged [dict get $job result]] ? [dict get $merged [dict get $job result]] : {}}] [lindex $result 0]]
    }
    if {[llength $failed]} {
        error "jisync: measurement failed:\n[join $failed \n]"
    }
    dict for {path point} $merged {
        jisync::write_file $path "# [file rootname [file tail $path]] of [file tail [file dirname [file dirname $path]]] at [file tail [file dirname $path]], written by jisync::measure (tcl/measure.tcl)\n[list $point]\n"
    }
}

# The points of a family's result file, each a dict
proc jisync::measured {cell corner family} {
    set path [file join [jisync::measure_dir $cell $corner] $family.txt]
    set points {}
    set number 0
    foreach line [jisync::read_lines $path "the $family results of $cell at $corner"] {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[catch {lindex $line 0} point] || [catch {dict size $point}] || ![dict exists $point kind]} {
            error "jisync: $path: line $number is garbled"
        }
        dict for {field value} $point {
            if {$field ni {kind direction latch} && ![string is double -strict $value]} {
                error "jisync: $path: line $number has $field '$value', not a number"
            }
        }
        lappend points $point
    }
    if {![llength $points]} {
        error "jisync: $path holds no points"
    }
    return $points
}

# signoff extract writes the flat netlist with parasitics that every
# figure is measured on.
proc jisync::extract_for_measure {cells} {
    set subckts [lmap cell $cells {dict get [jisync::measure_subject $cell] subckt}]
    return [jisync::signoff_extract $subckts [jisync::build_dir measure extract]]
}

# measure CELL ?CELL ...? ?-corners LIST? ?-jobs N?: extract each cell, then
# run every family of every cell and corner side by side
proc jisync::measure {args} {
    set cells {}
    set corners {tt_025C_1v80 ss_125C_1v60}
    set workers 0
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            -corners { set args [lassign $args corners] }
            -jobs { set args [lassign $args workers] }
            default {
                if {[string index $word 0] eq "-"} {
                    error "jisync: measure takes CELL ?-corners LIST? ?-jobs N?, not $word"
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        error "jisync: measure needs a cell"
    }
    foreach corner $corners {
        jisync::corner $corner
    }

    # Each cell's kit cell is measured too, since every datasheet row and
    # ratio of the cell takes the kit cell's figures from the same benches,
    # unless its results here already carry the key of its netlist, these
    # corners and this code.
    set kits {}
    foreach cell $cells {
        if {$cell ni $::jisync::library || ![jisync::characterised $cell]} continue
        set kit_cell [jisync::cell_info $cell kit]
        if {$kit_cell ni $cells && $kit_cell ni $kits} {
            lappend kits $kit_cell
        }
    }
    jisync::extract_for_measure [concat $cells $kits]
    foreach kit_cell $kits {
        if {[jisync::measured_on_netlist $kit_cell $corners]} {
            puts "measure: $kit_cell is kept from build/measure, measured on the same netlist and benches"
        } else {
            puts "measure: $kit_cell is measured too, as the kit cell that the datasheet and the ratios set beside ours"
            lappend cells $kit_cell
        }
    }
    set jobs {}
    foreach cell $cells {
        lappend jobs {*}[jisync::measure_jobs $cell $corners]
    }
    set started [jisync::now_ms]
    jisync::run_families $jobs $workers
    set costs $::jisync::family_costs
    jisync::keep_results $jobs
    # leakage operating points, at most four flop stages a process, since
    # each copy of a flop stage costs ngspice about 25 MB
    set after {}
    foreach job $jobs {
        if {![dict exists $job then]} continue
        lassign [dict get $job then] subject corner netlist states nodes folder result
        set point [lindex [jisync::read_points [file join [dict get $job folder] points.txt] [dict get $job fields] [dict get $job points]] 0]
        set stages [expr {[dict exists $subject stages] ? [dict get $subject stages] : 1}]
        set group [expr {max(1, 4 / $stages)}]
        for {set first 0} {$first < [llength $states]} {incr first $group} {
            set indices {}
            for {set k $first} {$k < min($first + $group, [llength $states])} {incr k} {
                lappend indices $k
            }
            set deck [jisync::leakage_op_deck $subject $corner $netlist $states $nodes $point $indices]
            lappend after [dict create name [file dirname [dict get $job name]]/leakage_$first folder ${folder}_$first \
                               deck [dict get $deck deck] points 1 fields [dict get $deck fields] result $result]
        }
    }
    set latches [jisync::tau_latch_jobs $jobs]
    jisync::run_families [concat $after $latches] $workers
    lappend costs {*}$::jisync::family_costs
    jisync::merge_results $after
    jisync::keep_results $latches
    jisync::tau_keep_keys $jobs
    jisync::write_costs $costs
    foreach cell $cells {
        set subject [jisync::measure_subject $cell]
        foreach corner $corners {
            jisync::write_file [file join [jisync::measure_dir $cell $corner] netlist.key] \
                "[jisync::tau_key [jisync::measure_netlist $cell] [dict get $subject subckt] $corner $subject]\n"
        }
    }
    set jobs [concat $jobs $after $latches]
    puts [format "measure: %d families of %s at %s in %.1f s" [llength $jobs] [join $cells {, }] [join $corners {, }] \
              [expr {([jisync::now_ms] - $started) / 1000.0}]]
    return [lmap job $jobs {dict get $job result}]
}

# figures

# The point of POINTS whose FIELD is closest to VALUE
proc jisync::point_at {points field value} {
    set best ""
    foreach point $points {
        set distance [expr {abs([dict get $point $field] - $value)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $point
            set best_distance $distance
        }
    }
    return $best
}

# A 5 by 5 table of FIELD from points indexed i and j, in ns or the unit
# that SCALE gives
proc jisync::grid_table {points field scale} {
    set rows {}
    foreach point $points {
        dict set cells [expr {int([dict get $point i])}] [expr {int([dict get $point j])}] \
            [expr {[dict get $point $field] * $scale}]
    }
    foreach i [lsort -integer [dict keys $cells]] {
        set row {}
        foreach j [lsort -integer [dict keys [dict get $cells $i]]] {
            lappend row [dict get $cells $i $j]
        }
        lappend rows $row
    }
    return $rows
}

# Every figure of CELL at CORNER that the views use, from the family files:
# times in ns, capacitance in pF, energy in pJ and leakage in nW. Energy is
# drawn from VPWR, less the mean leakage over its window. An output edge's
# internal energy is also less half of the load's C V^2, on the rising and
# the falling edge alike, as the kit's Liberty books it, so a falling table
# may go negative.
proc jisync::cell_figures {cell corner} {
    set subject [jisync::measure_subject $cell]
    set vdd [dict get [jisync::corner $corner] vdd]
    set slews [jisync::measure_slews]
    set loads [jisync::measure_loads $subject]
    set figures [dict create slews $slews loads $loads constraint_slews $::jisync::constraint_slews \
                     arcs {} constraints {}]

    # leakage states, and their mean in W
    set leak [lindex [jisync::measured $cell $corner leakage] 0]
    set states [dict create]
    set total 0.0
    dict for {field value} $leak {
        if {![regexp {^leak:(.+)$} $field -> when]} continue
        set watts [expr {-$value * $vdd}]
        dict set states $when [expr {$watts * 1e9}]
        set total [expr {$total + $watts}]
    }
    if {![dict size $states]} {
        error "jisync: the leakage of $cell at $corner holds no state"
    }
    set leak_watts [expr {$total / [dict size $states]}]
    dict set figures leakage $states

    # pin capacitance at the middle slew, with the clock low, and input
    # pins' own energy, by clock state where the bench gives one
    set power [jisync::measured $cell $corner power]
    set middle [jisync::point_at $power slew [lindex $slews 2]]
    foreach pin [dict get $subject inputs] {
        set label $pin
        if {![dict exists $middle charge:$pin:rise] && [dict get $subject kind] eq "register"} {
            set label "$pin@![dict get $subject clock]"
        }
        foreach field [list charge:$label:rise charge:$label:fall] {
            if {![dict exists $middle $field]} {
                error "jisync: the power results of $cell at $corner hold no $field"
            }
        }
        set rise [expr {-[dict get $middle charge:$label:rise] / $vdd * 1e12}]
        set fall [expr {[dict get $middle charge:$label:fall] / $vdd * 1e12}]
        dict set figures capacitance $pin [list $rise $fall]
        if {[dict get $subject kind] ne "register"} continue
        set states [dict create]
        foreach field [dict keys $middle] {
            if {![regexp "^energy:[list $pin](?:@(\[^:\]+))?:(rise|fall):(\[0-9.eE+-\]+)\$" $field -> when edge window]} continue
            set values {}
            foreach slew $slews {
                set point [jisync::point_at $power slew $slew]
                lappend values [expr {(-[dict get $point $field] * $vdd - $leak_watts * $window * 1e-9) * 1e12}]
            }
            dict set states $when $edge $values
        }
        if {![dict size $states]} {
            error "jisync: the power results of $cell at $corner hold no energy of $pin"
        }
        dict for {when edges} $states {
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} {
                    error "jisync: the power results of $cell at $corner hold no $edge energy of $pin[expr {$when eq "" ? "" : " when $when"}]"
                }
            }
            dict set figures pin_energy $pin $when [list [dict get $edges rise] [dict get $edges fall]]
        }
    }

    # delay, slew and energy tables of the output
    set tables [jisync::measured $cell $corner tables]
    set arc [dict create]
    foreach edge {rise fall} {
        dict set arc cell_$edge [jisync::grid_table $tables d_$edge 1e9]
        dict set arc ${edge}_transition [jisync::grid_table $tables s_$edge 1e9]
        set rows {}
        foreach point $tables {
            set energy [expr {-[dict get $point q_$edge] * $vdd - $leak_watts * [dict get $point window] * 1e-9
                              - [dict get $point load] * 1e-12 * $vdd * $vdd / 2.0}]
            if {[dict get $subject kind] eq "register"} {
                set own [lindex [jisync::pin_energy $figures [dict get $subject clock]] 0 [expr {int([dict get $point i])}]]
                set energy [expr {$energy - $own * 1e-12}]
            }
            dict set point energy [expr {$energy * 1e12}]
            lappend rows $point
        }
        dict set arc ${edge}_power [jisync::grid_table $rows energy 1]
    }
    if {[dict get $subject kind] eq "logic"} {
        dict set arc related [lindex [dict get $subject inputs] 0]
        dict set arc timing_sense [dict get $subject sense]
        dict set figures arcs [list $arc]
        return $figures
    }
    dict set arc related [dict get $subject clock]
    dict set arc timing_type rising_edge
    dict set arc timing_sense non_unate
    dict lappend figures arcs $arc

    # the clear arc: delay and slew from the slowest side state at each
    # point, energy from the side state in which RESET_B's own energy is
    # measured, less that energy
    set clear_own [lindex [jisync::pin_energy $figures [dict get $subject clear]] 1]
    set k $::jisync::clear_energy_event
    set slowest {}
    foreach point [jisync::measured $cell $corner reset_tables] {
        set worst ""
        foreach event {1 2 3 4} {
            if {$worst eq "" || [dict get $point d_e$event] > [dict get $point d_e$worst]} {
                set worst $event
            }
        }
        set own [lindex $clear_own [expr {int([dict get $point i])}]]
        set energy [expr {(-[dict get $point q_e$k] * $vdd - $leak_watts * [dict get $point window] * 1e-9
                           - [dict get $point load] * 1e-12 * $vdd * $vdd / 2.0) * 1e12 - $own}]
        lappend slowest [dict create i [dict get $point i] j [dict get $point j] d [dict get $point d_e$worst] \
                             s [dict get $point s_e$worst] energy $energy]
    }
    dict lappend figures arcs [dict create related [dict get $subject clear] timing_type clear timing_sense positive_unate \
                                   cell_fall [jisync::grid_table $slowest d 1e9] fall_transition [jisync::grid_table $slowest s 1e9] \
                                   fall_power [jisync::grid_table $slowest energy 1]]

    # constraints of the first stage
    set kinds {
        setup {rise {D setup_rising rise_constraint} fall {D setup_rising fall_constraint}}
        hold {rise {D hold_rising rise_constraint} fall {D hold_rising fall_constraint}}
        reset_constraints {recovery {R recovery_rising rise_constraint} removal {R removal_rising rise_constraint}}
    }
    dict for {family directions} $kinds {
        set points [jisync::measured $cell $corner $family]
        set groups [dict create]
        foreach point $points {
            dict lappend groups [dict get $point direction] $point
        }
        set found [dict create]
        dict for {direction use} $directions {
            lassign $use which type group
            if {![dict exists $groups $direction]} {
                error "jisync: the $family results of $cell at $corner hold no $direction searches"
            }
            set pin [expr {$which eq "D" ? [dict get $subject data] : [dict get $subject clear]}]
            dict set found $type pin $pin
            dict set found $type related [dict get $subject clock]
            dict set found $type type $type
            dict set found $type $group [jisync::grid_table [dict get $groups $direction] value 1]
        }
        dict for {type constraint} $found {
            dict lappend figures constraints $constraint
        }
    }

    # energy per clock, D steady and D toggling
    foreach what {steady toggling} {
        set field [lsearch -inline -glob [dict keys $middle] clock:$what:*]
        set window [lindex [split $field :] end]
        set periods [expr {round($window / $::jisync::energy_period)}]
        dict set figures energy_per_clock $what [expr {-[dict get $middle $field] * $vdd / $periods * 1e12}]
    }
    return $figures
}

# PIN's own energy from FIGURES, {RISE FALL} by slew, in the one state
# in which it is measured
proc jisync::pin_energy {figures pin} {
    set states [dict get $figures pin_energy $pin]
    if {![dict exists $states ""]} {
        error "jisync: $pin's energy is measured by clock state, not once"
    }
    return [dict get $states ""]
}

# first-stage constraints

# Constraints of CELL at CORNER, each at the middle point of its table, run
# again on the bench that found them, at a passing and a failing offset
# that OFFSETS (a lambda of the stated value) gives, with EXTRA (options,
# step) merged into the probe. Returns {KIND DIRECTION VALUE PASSING
# FAILING VERDICT} for each pair of KIND and DIRECTION in CHECKS, the
# push-outs as ratios (removal: the node's highest voltage).
proc jisync::probe_constraints {cell corner checks offsets extra what} {
    set subject [jisync::measure_subject $cell]
    set netlist [jisync::measure_netlist $cell]
    set vdd [dict get [jisync::corner $corner] vdd]
    set figures [jisync::cell_figures $cell $corner]
    set groups {
        setup/rise {setup_rising rise_constraint} setup/fall {setup_rising fall_constraint}
        hold/rise {hold_rising rise_constraint} hold/fall {hold_rising fall_constraint}
        reset/recovery {recovery_rising rise_constraint} reset/removal {removal_rising rise_constraint}
    }
    set jobs {}
    set runs {}
    foreach {kind direction} $checks {
        lassign [dict get $groups $kind/$direction] type group
        set value ""
        foreach constraint [dict get $figures constraints] {
            if {[dict get $constraint type] eq $type} {
                set value [lindex [dict get $constraint $group] 1 1]
            }
        }
        if {$value eq ""} {
            error "jisync: $cell at $corner states no $type $group"
        }
        set probe [dict merge [dict create direction $direction i 1 j 1 offsets [apply $offsets $value]] $extra]
        set deck [jisync::constraint_family $subject $corner $netlist $kind $probe]
        set folder [jisync::build_dir measure $cell $corner $what $kind-$direction]
        lappend jobs [dict create name $cell/$corner/$what/$kind-$direction folder $folder \
                          deck [dict get $deck deck] points [dict get $deck points] fields [dict get $deck fields]]
        lappend runs [list $kind $direction $value $folder [dict get $deck fields]]
    }
    jisync::run_families $jobs
    set results {}
    foreach run $runs {
        lassign $run kind direction value folder fields
        lassign [jisync::read_points [file join $folder points.txt] $fields 2] passing failing
        if {$direction eq "removal"} {
            set a [dict get $passing vmax]
            set b [dict get $failing vmax]
        } else {
            set final [dict get {setup/rise 1 setup/fall 0 hold/rise 0 hold/fall 1 reset/recovery 1} $kind/$direction]
            set a [jisync::push_out_ratio $passing $vdd $final]
            set b [jisync::push_out_ratio $failing $vdd $final]
        }
        lappend results [list $kind $direction $value $a $b [jisync::first_stage_verdict $direction $a $b $vdd]]
    }
    return $results
}

# The stated constraints of a synchroniser at its first stage: at the
# constraint the node must push out by 10% or less (removal: stay below 10%
# of the supply), and 30% inside it, toward the violating side, by more
# (removal: move).
proc jisync::first_stage_check {cell corner} {
    set checks {setup rise setup fall hold rise hold fall reset recovery reset removal}
    return [jisync::probe_constraints $cell $corner $checks {{value} {
        list $value [expr {$value - 0.3 * abs($value)}]
    }} {} check]
}

# A probe run's delay over the settled one; a node that never switched, or
# switched and came back, counts as pushed out for ever.
proc jisync::push_out_ratio {point vdd final} {
    set d0 [dict get $point d0]
    if {$d0 <= 0} {
        error "jisync: the probe's settled delay is $d0"
    }
    set high [expr {[dict get $point vend] > 0.5 * $vdd}]
    if {[dict get $point tq] <= 0 || $high != $final} {
        return Inf
    }
    return [expr {([dict get $point tq] - [dict get $point tclk]) / $d0}]
}

# held when the node passes at the constraint and is disturbed 30% inside
# it: A and B are push-out ratios, or for removal the node's highest voltage
proc jisync::first_stage_verdict {direction a b vdd} {
    if {$direction eq "removal"} {
        set low [expr {$::jisync::removal_level * $vdd}]
        return [expr {$a < $low && $b >= $low ? "held" : "broken"}]
    }
    return [expr {$a <= $::jisync::push_out && $b > $::jisync::push_out ? "held" : "broken"}]
}

# Every characterised cell of the library and each one's kit cell, at the
# two CI corners
proc jisync::measure_library {args} {
    set cells {}
    foreach name $::jisync::library {
        if {![jisync::characterised $name]} continue
        lappend cells $name
    }
    foreach name $cells {
        set kit_cell [jisync::cell_info $name kit]
        if {$kit_cell ni $cells} {
            lappend cells $kit_cell
        }
    }
    return [jisync::measure {*}$cells {*}$args]
}

# A second simulation of stated constraints: each one's bench, run at the
# recheck settings (reltol 1e-6, steps of at most 1 ps) TOLERANCE ns either
# side of the figure at the middle point of its table, must pass on the
# passing side and fail on the other.
proc jisync::constraint_recheck {cell corner checks tolerance} {
    set extra [dict create options $::jisync::recheck_options step $::jisync::recheck_step]
    set offsets [list {value} [format {list [expr {$value + %s}] [expr {$value - %s}]} $tolerance $tolerance]]
    return [jisync::probe_constraints $cell $corner $checks $offsets $extra recheck]
}
