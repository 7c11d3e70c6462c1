#!/usr/bin/env bash
# study/block_repeat/run.sh [RUNS]: route ringcount again and again from Magic, and print each run's status and DEF hash
set -u
cd "$(dirname "$0")/../.."
runs=${1:-8}
for run in $(seq 1 "$runs"); do
    result=$(printf 'source jisync.tcl\nif {[catch {jisync::block ringcount} message]} {puts "status FAILED"} else {puts "status OK"}\nquit -noprompt\n' \
        | magic -dnull -noconsole 2>&1 | sed -n 's/^status //p')
    hash=$(md5sum build/block/ringcount/6_final.def 2>/dev/null | cut -c1-12)
    printf '%d\t%s\t%s\n' "$run" "${result:-none}" "${hash:-no DEF}"
done
