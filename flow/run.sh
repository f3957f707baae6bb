#!/usr/bin/env bash
# Self-test logic through the kit's OpenROAD flow, then antennas and slack at both corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
config=$root/flow/config.mk

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Yosys keeps a command history under the home folder: keep it in the run's own folder
export XDG_STATE_HOME=$work/state

# Synthesis to detailed routing
rm -rf "$orfs"
flow_make() { make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$orfs" "$@"; }
if ! flow_make route > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  exit 1
fi

results=$orfs/results/sky130hd/selftest/base
reports=$orfs/reports/sky130hd/selftest/base
logs=$orfs/logs/sky130hd/selftest/base

# Each corner in its own session, so no latency of one corner leaks into the other
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(flow_make "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$lib" ] || { echo "flow: no $variable in $config" >&2; exit 1; }
  LIB_FILE=$lib ODB_FILE=$results/5_route.odb SDC_FILE=$results/5_route.sdc CORNER=$corner \
    RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
    openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
      tail -20 "$work/timing_$corner.log" >&2
      exit 1
    }
done

cd "$root"
python3 -m oromixedloop.flow --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  "$work/timing_slow.log" "$work/timing_fast.log"
