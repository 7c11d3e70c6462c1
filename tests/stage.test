# the stage table that CI prints

# Run scripts/stage.sh in a folder of its own and return its exit status
# and the rows it wrote
proc run_stage {args} {
    set dir [file join [tcltest::configure -tmpdir] stage[incr ::stage_count]]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set status [catch {exec bash [file join $::jisync_root scripts stage.sh] {*}$args 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set rows {}
    set tsv [file join $dir build ci stages.tsv]
    if {[file exists $tsv]} {
        foreach line [jisync::read_lines $tsv "the stage table"] {
            if {$line ne ""} {
                lappend rows [split $line \t]
            }
        }
    }
    return [list $code $rows]
}

test stage-cpu {a stage that spins counts its CPU seconds, not only its wall seconds} -body {
    lassign [run_stage busy sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}] code rows
    lassign [lindex $rows 0] name wall cpu status
    list $code [llength $rows] $name [expr {$cpu > 0.1}] [expr {$cpu < $wall + 2}] $status
} -result {0 1 busy 1 1 0}

test stage-sleep {a stage that sleeps takes wall seconds and almost no CPU} -body {
    lassign [run_stage idle sleep 1] code rows
    lassign [lindex $rows 0] name wall cpu status
    list $code [expr {$wall >= 1}] [expr {$cpu < 0.5}] $status
} -result {0 1 1 0}

test stage-failure {a failing stage keeps its exit status, in the table too} -body {
    lassign [run_stage broken sh -c {exit 3}] code rows
    list $code [lindex $rows 0 3]
} -result {3 3}

test stage-no-command {a stage whose command does not exist fails} -body {
    lassign [run_stage missing no_such_command_here] code rows
    list [expr {$code != 0}] [expr {[lindex $rows 0 3] != 0}]
} -result {1 1}
