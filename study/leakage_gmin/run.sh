#!/usr/bin/env bash
# study/leakage_gmin/run.sh: every leakage operating point that the last
# jisync::measure left in build/measure, rerun at five values of gmin, one
# ngspice thread a run; prints each deck's largest change of a state
# between neighbouring values
set -eu
cd "$(dirname "$0")/../.."
out=build/study/leakage_gmin
rm -rf "$out"
mkdir -p "$out"
values="1e-12 1e-15 1e-18 1e-21 1e-24"
decks=$(ls build/measure/*/*/run/leakage_[0-9]*/deck.sp)
[ -n "$decks" ] || { echo "no leakage decks in build/measure; run make measure first" >&2; exit 1; }
for deck in $decks; do
    id=$(echo "$deck" | sed 's#build/measure/##; s#/run/#_#; s#/deck.sp##; s#/#_#g')
    for gmin in $values; do
        run=$out/runs/${id}_$gmin
        mkdir -p "$run"
        grep -v '^\.options gmin=' "$deck" | awk -v gmin="$gmin" '/^\.control/ { print ".options gmin=" gmin } { print }' > "$run/deck.sp"
        echo "$run"
    done
done > "$out/list"
xargs -P "$(nproc)" -I{} sh -c 'cd {} && ngspice -b deck.sp > ngspice.log 2>&1' < "$out/list"

# each deck's largest relative change of a state from one gmin to the next
while read -r run; do
    echo "$run $(cat "$run/points.txt" 2>/dev/null || echo missing)"
done < "$out/list" | awk -v values="$values" '
    {
        split($1, part, "_")
        gmin = part[length(part)]
        deck = substr($1, 1, length($1) - length(gmin) - 1)
        sub(".*/runs/", "", deck)
        if ($2 != "point") { print "no operating point: " $1; failed = 1; next }
        for (i = 3; i <= NF; i++) current[deck, gmin, i] = $i
        count[deck] = NF
        decks[deck] = 1
    }
    END {
        n = split(values, g, " ")
        printf "%-48s", "deck"
        for (k = 1; k < n; k++) printf " %9s", g[k] "/" g[k + 1]
        printf "\n"
        for (deck in decks) {
            printf "%-48s", deck
            for (k = 1; k < n; k++) {
                worst = 0
                for (i = 3; i <= count[deck]; i++) {
                    a = current[deck, g[k], i]; b = current[deck, g[k + 1], i]
                    change = (a - b) / b; if (change < 0) change = -change
                    if (change > worst) worst = change
                }
                printf " %9.3g", worst
            }
            printf "\n"
        }
        exit failed
    }' | { IFS= read -r header; echo "$header"; sort; }
