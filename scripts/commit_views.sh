#!/usr/bin/env bash
# Copy the views just built in build/views into the committed folders.
set -eu
cd "$(dirname "$0")/.."
for dir in cells lef lib verilog platform doc; do
    [ -d "build/views/$dir" ] || { echo "build/views/$dir is missing; run make library first" >&2; exit 1; }
done
cp build/views/cells/*.spice cells/
cp build/views/lef/*.lef lef/
cp build/views/lib/*.lib lib/
cp build/views/verilog/*.v verilog/
cp build/views/platform/jisync/* platform/jisync/
cp build/views/doc/datasheet.md build/views/doc/tau_tt_025C_1v80.tsv doc/
# the results that the views were written from, which the views' tests write from again
for corner in tt_025C_1v80 ss_125C_1v60; do
    for dir in build/measure/*/$corner; do
        cell=$(basename "$(dirname "$dir")")
        mkdir -p "tests/cases/measure/results/$cell/$corner"
        cp "$dir"/*.txt "tests/cases/measure/results/$cell/$corner/"
    done
done
echo "committed views and tests/cases/measure/results updated from build"
