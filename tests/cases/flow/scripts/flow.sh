#!/bin/sh
# stand-in for ORFS's flow.sh STEP SCRIPT; the step that STAND_IN_FAIL names fails
echo "Running $2.tcl, stage $1"
if [ "$1" = "${STAND_IN_FAIL:-}" ]; then
    echo "[ERROR] stand-in step $1 failed" >&2
    exit 1
fi
