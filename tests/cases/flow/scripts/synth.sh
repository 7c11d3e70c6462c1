#!/bin/sh
# stand-in for ORFS's synth.sh SCRIPT LOG
echo "Yosys stand-in running $1"
