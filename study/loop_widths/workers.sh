# Sourced by the study's scripts, from the project's root.

# read_vectors PATH: a vectors file into the array vector, by label, and the
# labels in order into labels
read_vectors() {
    local listing label widths
    listing=$(tclsh study/loop_widths/loop.tcl vectors "$1") || return 1
    declare -gA vector
    labels=
    while IFS=$'\t' read -r label widths; do
        vector[$label]=$widths
        labels="$labels $label"
    done <<< "$listing"
}

# run_folders WORKERS COMMAND LABEL... runs
# COMMAND LABEL for each label in the background, at most WORKERS at once.
# After a failure no worker starts, and it returns 1 once those running
# have ended.
run_folders() {
    local workers=$1 command=$2 running=0 failed=0 label
    shift 2
    for label in "$@"; do
        while [ "$running" -ge "$workers" ]; do
            wait -n || failed=1
            running=$((running - 1))
        done
        [ "$failed" -eq 0 ] || break
        "$command" "$label" &
        running=$((running + 1))
    done
    while [ "$running" -gt 0 ]; do
        wait -n || failed=1
        running=$((running - 1))
    done
    return "$failed"
}
