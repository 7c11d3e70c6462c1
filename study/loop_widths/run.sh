#!/usr/bin/env bash
# study/loop_widths/run.sh [--jobs N] [--commit REV] [--write] [--full LABEL...]: dfrtp_1 from each vector of vectors.tcl against the kit flop
set -eu -o pipefail
cd "$(dirname "$0")/../.."
study=study/loop_widths
out=build/study/loop_widths
cell=dfrtp_1
kit=sky130_fd_sc_hd__dfrtp_1
corners="tt_025C_1v80 ss_125C_1v60"
root=$(pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
. $study/workers.sh

fail() {
    echo "loop_widths: $*" >&2
    exit 1
}

usage() {
    echo "usage: $study/run.sh [--jobs N] [--commit REV] [--write] [--full LABEL...]" >&2
    exit 2
}

# options
cores=$(nproc)
jobs=$cores
commit=
write=0
full=
while [ $# -gt 0 ]; do
    case $1 in
        --jobs) [ $# -ge 2 ] || usage; jobs=$2; shift 2 ;;
        --commit) [ $# -ge 2 ] || usage; commit=$2; shift 2 ;;
        --write) write=1; shift ;;
        --full)
            shift
            while [ $# -gt 0 ] && [ "${1#--}" = "$1" ]; do full="$full $1"; shift; done
            [ -n "$full" ] || usage ;;
        *) usage ;;
    esac
done
case $jobs in ''|*[!0-9]*) usage ;; esac
[ "$jobs" -ge 1 ] && [ "$jobs" -le "$cores" ] || fail "--jobs takes 1 to nproc ($cores), not $jobs"
start=$(date +%s.%N)

# vectors
read_vectors $study/vectors.tcl || exit 1
if [ -n "$full" ]; then
    for label in $full; do
        [ -n "${vector[$label]+set}" ] || fail "--full: $label is not a label of $study/vectors.tcl"
        [ "$(echo $full | tr ' ' '\n' | grep -cx -- "$label")" -eq 1 ] || fail "--full: $label is given twice"
    done
    labels=$full
    base=$out/full
else
    base=$out
fi

# The copies are made before any worker starts, so that every folder
# holds the same files even while the tree is being edited.
if [ -n "$commit" ]; then
    commit=$(git rev-parse --verify "$commit^{commit}") || fail "no commit $commit"
    source_note="copies of commit ${commit:0:7}"
else
    changed=$(git status --porcelain --untracked-files=no | wc -l)
    source_note="copies of the tree's tracked files at $(git rev-parse --short HEAD), $changed of them changed since"
fi
mkdir -p "$base"
for label in $labels kit; do
    dir=$base/$label
    rm -rf "$dir"
    mkdir -p "$dir"
    if [ -n "$commit" ]; then
        git archive "$commit" | tar -x -C "$dir" || fail "$dir: copying commit $commit failed"
    else
        git ls-files -z | xargs -0 cp -P --parents -t "$dir" || fail "$dir: copying the tracked files failed"
    fi
done

# one folder: draw, extract, then the tau benches
measure_folder() {
    local label=$1 dir=$base/$1 subject subckt bench
    cd "$dir"
    if [ "$label" = kit ]; then
        subject=$kit
        subckt=$kit
    else
        subject=$cell
        subckt=jisync__$cell
        LOOP_VECTOR=${vector[$label]} \
            JISYNC_DO="jisync::draw $cell -w \$::env(LOOP_VECTOR)" \
            magic -dnull -noconsole tcl/batch.tcl </dev/null >draw.log 2>&1 \
            || fail "$dir: magic failed to draw $cell, see $dir/draw.log"
        for file in build/gds/$subckt.gds build/lef/$subckt.lef build/views/cells/$subckt.spice; do
            [ -s "$file" ] || fail "$dir: the draw wrote no $file, see $dir/draw.log"
        done
    fi
    signoff extract -j 1 signoff/jisync.toml "$subckt" --to build/extracted --out build/extract >extract.log 2>&1 \
        || fail "$dir: signoff extract failed on $subckt, see $dir/extract.log"
    [ -s "build/extracted/$subckt.spice" ] || fail "$dir: signoff extract wrote no build/extracted/$subckt.spice"
    if [ -n "$full" ]; then
        bench="loop::full_bench $subject {$corners} $share"
    else
        bench="loop::tau_ss_bench $subject {$corners}"
    fi
    LOOP_TCL=$root/$study/loop.tcl tclsh scripts/jisync.tcl "source \$::env(LOOP_TCL); $bench" >measure.log 2>&1 \
        || fail "$dir: the tau benches failed, see $dir/measure.log"
}

# One folder a worker, at most $jobs at once. After a failure no worker
# starts, and the run stops once those running have ended.
folders=$(echo $labels kit | wc -w)
workers=$jobs
share=1
if [ -n "$full" ]; then
    workers=$(( folders < jobs ? folders : jobs ))
    share=$(( jobs / workers ))
fi
start_folder() {
    echo "loop_widths: $base/$1"
    measure_folder "$1"
}
run_folders "$workers" start_folder $labels kit || fail "stopped, see the messages above"

# CPU of every process the run waited for, from the shell's own accounting;
# times goes to a file, because in a pipe it would report a subshell's.
times > "$base/times.txt"
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
    END { printf "%.2f", total / 60 }' "$base/times.txt")
wall=$(awk -v start="$start" -v now="$(date +%s.%N)" 'BEGIN { printf "%.2f", (now - start) / 60 }')
if [ -n "$full" ]; then
    kind=full
    table=full.md
    workers="$workers folders at once, up to $share ngspice processes each"
else
    kind=loop
    table=table.md
    workers="$workers folders at once, one ngspice process each"
fi
run="wall $wall cpu $cpu nproc $cores workers {$workers} source {$source_note}"
tclsh $study/loop.tcl table $kind "$base" $cell $kit "$labels" "$corners" "$run" || exit 1
cat "$base/$table"
if [ "$write" -eq 1 ]; then
    cp "$base/$table" "$study/$table"
    echo "loop_widths: wrote $study/$table"
fi
