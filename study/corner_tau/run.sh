#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
models=$pdk_root/sky130A/libs.tech/combined/sky130.lib.spice
cells=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

corners=(
  "tt_025C_1v80 tt 25 1.80"
  "ss_125C_1v60 ss 125 1.60"
  "ss_100C_1v60 ss 100 1.60"
  "ff_n40C_1v95 ff -40 1.95"
  "ss_n40C_1v60 ss -40 1.60"
)

fail() { echo "run.sh: $*" >&2; exit 1; }

[[ -f $models ]] || fail "no model library at $models"
[[ -f $cells ]] || fail "no cell netlist at $cells"
command -v ngspice >/dev/null || fail "ngspice not found"

printf '%-14s %8s %11s %12s %6s %10s %7s %9s\n' \
  corner trip_V tau_fit_ps residual_ps points tau_ss_ps ratio c_node_fF

for entry in "${corners[@]}"; do
  read -r name section temperature supply <<<"$entry"
  dir=$here/out/$name
  mkdir -p "$dir"
  cat >"$dir/top.sp" <<DECK
tau study $name
.lib $models $section
.temp $temperature
.param supply=$supply
.include $cells
.include $here/pair.sp
.end
DECK
  # ngspice reads .spiceinit from the working directory, so run from here
  (cd "$here" && ngspice -b "$dir/top.sp" >"$dir/log" 2>&1) \
    || fail "$name: ngspice exited with status $?, see $dir/log"
  if grep -q 'failed!' "$dir/log"; then
    fail "$name: a resolution time was not measured (pair did not resolve before tstop), see $dir/log"
  fi
  if grep -qi -E 'error|timestep too small|singular' "$dir/log"; then
    fail "$name: ngspice reported a problem, see $dir/log"
  fi
  python3 - "$name" "$dir/log" <<'FIT' || exit 1
import sys
import numpy as np

name, log = sys.argv[1], sys.argv[2]

def stop(message):
    sys.exit(f"run.sh: {name}: {message}, see {log}")

fields = {}
offsets = []
crossings = {"result_left": [], "result_right": []}
for line in open(log):
    words = line.split()
    if len(words) == 3 and words[0] in crossings and words[1] == "=":
        crossings[words[0]].append(float(words[2]))
    elif len(words) >= 2 and words[0] == "result":
        if words[1] == "point":
            offsets.append(float(words[2]))
        else:
            fields[words[1]] = words[2:]

if fields.get("threads") != ["1"]:
    stop("num_threads is not 1")
try:
    balance = float(fields["balance"][0])
    gm_sum, gds_sum, c_node, g_node = (float(w) for w in fields["smallsignal"])
except (KeyError, ValueError, IndexError):
    stop("operating point or small-signal figures missing")

if gm_sum <= gds_sum or c_node <= 0:
    stop(f"pair has no gain at the trip point (gm {gm_sum:g}, gds {gds_sum:g})")
# A wrong device path would show up here. The device gm and gds run 1-3 %
# above the AC conductance of the held pair, so allow 10 %.
if abs(g_node + (gm_sum - gds_sum)) > 0.1 * (gm_sum - gds_sum):
    stop(f"AC conductance {g_node:g} disagrees with gds - gm {gds_sum - gm_sum:g}")
if not len(offsets) == len(crossings["result_left"]) == len(crossings["result_right"]):
    stop("an offset did not resolve")
if len(offsets) < 4:
    stop(f"only {len(offsets)} resolved offsets, need at least 4")

# resolved when the first of the two nodes crosses 10 % or 90 % of the supply
times = np.minimum(crossings["result_left"], crossings["result_right"])
offsets = np.array(offsets)
x = -np.log(offsets)
slope, intercept = np.polyfit(x, times, 1)
residual = np.sqrt(np.mean((times - (slope * x + intercept)) ** 2))
if slope <= 0:
    stop(f"fitted tau is not positive ({slope:g} s)")
tau_ss = c_node / (gm_sum - gds_sum)

print(f"{name:<14} {balance:8.4f} {slope * 1e12:11.2f} {residual * 1e12:12.2e} "
      f"{len(offsets):6d} {tau_ss * 1e12:10.2f} {slope / tau_ss:7.3f} {c_node * 1e15:9.3f}")
FIT
done
