#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
cores=${FLOW_CORES:-2}
results=$work/results/sky130hd/bobsled_logic/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FRESH RUN
source_stamp="rtl/*.sv as read at $(date -u +%Y-%m-%dT%H:%MZ), sha1 $(cat "$root"/rtl/*.sv | sha1sum | cut -c1-12)"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/sta_*
mkdir -p "$work"

# STOCK FLOW
# The flow runs from the work folder, because extraction drops a scratch file in the current folder.
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
}

# ONE SESSION PER CORNER
declare -A corner_lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
for corner in slow fast; do
  STA_CORNER=$corner STA_LIB=$libs/${corner_lib[$corner]} STA_ODB=$results/6_final.odb \
    STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc STA_PATHS=$work/sta_${corner}_paths.txt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "timing at the $corner corner failed, log in $work/sta_$corner.log" >&2
    exit 1
  }
done

# WORST PATHS
{
  echo "$source_stamp"
  echo
  for corner in slow fast; do
    echo "$corner corner, routed, extracted parasitics, 5% derate: setup paths, then hold paths"
    echo
    cat "$work/sta_${corner}_paths.txt"
    echo
  done
} > "$work/worst_paths.txt"
