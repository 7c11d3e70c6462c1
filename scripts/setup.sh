#!/usr/bin/env bash
# Set-up on a fresh machine: Debian's packages when missing, then a check of the machine's EDA tools and kit
set -u
need=()
command -v tclsh >/dev/null 2>&1 || need+=(tcl)
command -v make >/dev/null 2>&1 || need+=(make)
# ORFS times each of its steps with GNU time
[ -x /usr/bin/time ] || need+=(time)
if [ ${#need[@]} -gt 0 ]; then
    sudo=""
    [ "$(id -u)" = 0 ] || sudo=sudo
    export DEBIAN_FRONTEND=noninteractive
    $sudo apt-get install -y -qq --no-install-recommends "${need[@]}" \
        || { $sudo apt-get update -qq && $sudo apt-get install -y -qq --no-install-recommends "${need[@]}"; } \
        || { echo "setup: could not install ${need[*]}" >&2; exit 1; }
fi

status=0
for tool in magic netgen klayout ngspice yosys openroad signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; it comes with the machine, not from a package" >&2
        status=1
    fi
done
pdk=${PDK_ROOT:-/opt/pdk}
if [ ! -f "$pdk/sky130A/libs.tech/magic/sky130A.tech" ]; then
    echo "setup: no sky130A under PDK_ROOT=$pdk" >&2
    status=1
fi
flow=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -d "$flow/platforms/sky130hd" ]; then
    echo "setup: no ORFS sky130hd platform under FLOW_HOME=$flow" >&2
    status=1
fi
if ! echo 'package require tcltest 2' | tclsh >/dev/null 2>&1; then
    echo "setup: tclsh has no tcltest" >&2
    status=1
fi
exit $status
