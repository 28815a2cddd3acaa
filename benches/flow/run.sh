#!/usr/bin/env bash
# DEM scrambler through the stock OpenROAD flow on ihp-sg13g2, then timed at the slow and fast corners.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/benches/flow
out=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"

work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

# The final report draws its pictures through Qt, which otherwise makes a runtime folder in /tmp.
export XDG_RUNTIME_DIR=$out/runtime
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

# flow, one thread; make runs in the work folder, where extraction leaves a scratch file
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$bench/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish) > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow failed, see $out/flow.log" >&2
  exit 1
fi

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/dem_scrambler/base
logs=$work/logs/ihp-sg13g2/dem_scrambler/base

# one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=$liberty GEOTRIM_SDC=$bench/constraint.sdc \
       openroad -no_init -no_splash -threads 1 -exit "$bench/timing.tcl" > "$out/timing_$corner.log" 2>&1; then
    tail -n 20 "$out/timing_$corner.log" >&2
    echo "timing at $corner failed" >&2
    exit 1
  fi
done

python3 "$bench/reports.py" --timing "$out/timing_slow.log" "$out/timing_fast.log" --route "$logs/5_2_route.log"
