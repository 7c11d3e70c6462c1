#!/usr/bin/env bash
# scripts/stage.sh NAME COMMAND...: run a build stage and append its seconds to build/ci/stages.tsv
set -u
name=$1
shift
mkdir -p build/ci
start=$(date +%s)
"$@"
status=$?
printf '%s\t%s\t%s\n' "$name" "$(( $(date +%s) - start ))" "$status" >> build/ci/stages.tsv
exit $status
