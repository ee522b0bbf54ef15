#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run=${1:-$flow/../build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: no ORFS Makefile under FLOW_HOME (${FLOW_HOME:-unset})" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
  echo "run.sh: no sky130_fd_sc_hd Liberty under PDK_ROOT (${PDK_ROOT:-unset})" >&2
  exit 1
fi

# Every run starts clean, so no step is taken from an earlier one.
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
cd "$run"

# Threads: NUM_CORES when it is given, else the cores that other jobs leave idle, read from
# /proc/stat over one second before each of the two parts, at least one, and at least half the
# cores for routing, the longest step. Under signoff the flow starts late, and routing that had
# found no idle core ran on one thread to the end, long after the other jobs. Idle threads wait
# passively. The figures were the same on 1 and 4 threads, and every stage's database on 2 and 3.
idle_cores() {
  local cpu user nice system idle iowait irq softirq steal rest total1 idle1 total2 idle2 cores free
  read -r cpu user nice system idle iowait irq softirq steal rest < /proc/stat
  total1=$((user + nice + system + idle + iowait + irq + softirq + steal)); idle1=$((idle + iowait))
  sleep 1
  read -r cpu user nice system idle iowait irq softirq steal rest < /proc/stat
  total2=$((user + nice + system + idle + iowait + irq + softirq + steal)); idle2=$((idle + iowait))
  cores=$(getconf _NPROCESSORS_ONLN)
  free=$(( (2 * (idle2 - idle1) * cores + (total2 - total1)) / (2 * (total2 - total1)) ))
  echo $(( free < 1 ? 1 : free ))
}

# ORFS writes into its working folder, so it runs from the run folder. The flow stops at the
# routed database, which flow/timing.tcl extracts and times, so the GDS, its merge and the final
# report are not made. The clock tree and routing are two calls, so that routing takes the
# threads free when it starts.
export OMP_WAIT_POLICY=PASSIVE
for target in cts route; do
  threads=${NUM_CORES:-$(idle_cores)}
  half=$(( $(getconf _NPROCESSORS_ONLN) / 2 ))
  if [ -z "${NUM_CORES:-}" ] && [ "$target" = route ] && [ "$threads" -lt "$half" ]; then
    threads=$half
  fi
  echo "run.sh: $target on $threads threads"
  OMP_NUM_THREADS=$threads make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$run" \
    NUM_CORES="$threads" \
    "$target"
done
