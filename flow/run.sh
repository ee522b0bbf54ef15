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

# ORFS writes into its working folder, so it runs from the run folder. The flow stops at the
# routed database, which flow/timing.tcl extracts and times, so the GDS, its merge and the final
# report are not made.
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$run" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" \
  route
