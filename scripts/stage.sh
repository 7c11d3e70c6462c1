#!/usr/bin/env bash
# scripts/stage.sh NAME COMMAND...: run a build stage and append its wall and CPU seconds to build/ci/stages.tsv
set -u
name=$1
shift
mkdir -p build/ci
start=$(date +%s)
"$@"
status=$?
wall=$(( $(date +%s) - start ))

# CPU of every process the stage waited for, from the shell's own accounting.
# times goes to a file, because in a pipe it would report a subshell's.
accounting=build/ci/times.$$
times > "$accounting"
cpu=$(awk 'NR == 2 {
    total = 0
    for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
    printf "%.1f", total
}' "$accounting")
rm -f "$accounting"
printf '%s\t%s\t%s\t%s\n' "$name" "$wall" "$cpu" "$status" >> build/ci/stages.tsv
exit $status
