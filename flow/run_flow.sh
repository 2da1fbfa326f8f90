#!/usr/bin/env bash
# banlo_selftest through the kit's stock OpenROAD flow, then its two figures:
#   flow.violations  detailed-route DRC + antenna violations + unrouted nets
#   flow.slack_ns    worst setup, hold, recovery or removal slack, slow and
#                    fast corners each loaded alone, with the 5% derate
# Work folder: $SIGNOFF_DIR, or build/flow when unset. Exits non-zero when the
# flow fails or a report is missing or can't be read.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
WORK=$OUT/orfs
RTL=${BANLO_RTL:-$ROOT/rtl/banlo_selftest.sv}
CORES=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit root}"

for f in $RTL; do
  [ -f "$f" ] || { echo "run_flow: RTL file $f is missing" >&2; exit 1; }
done

LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RESULTS=$WORK/results/sky130hd/banlo_selftest/base
REPORTS=$WORK/reports/sky130hd/banlo_selftest/base
LOGS=$WORK/logs/sky130hd/banlo_selftest/base

# A fresh run every time: no result of an earlier run may stand in.
rm -rf "$WORK"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
      WORK_HOME="$WORK" FLOW_VARIANT=base BANLO_RTL="$RTL" \
      NUM_CORES="$CORES" finish >"$OUT/flow.log" 2>&1; then
  tail -n 30 "$OUT/flow.log" >&2
  echo "run_flow: the OpenROAD flow failed (log: $OUT/flow.log)" >&2
  exit 1
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s" >&2

# Each corner alone (the views of flow/config.mk): its Liberty, the routed
# database, the extracted parasitics and the constraints with their derate.
for corner in slow fast; do
  case $corner in
    slow) lib=$LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  rm -f "$OUT/slack_$corner.rpt"
  CORNER=$corner CORNER_LIB=$lib ODB=$RESULTS/6_final.odb \
  SPEF=$RESULTS/6_final.spef SDC=$ROOT/flow/banlo_selftest.sdc \
  RPT=$OUT/slack_$corner.rpt \
    openroad -no_init -no_splash -exit "$ROOT/flow/slack.tcl" \
    >"$OUT/slack_$corner.log" 2>&1 || {
      tail -n 20 "$OUT/slack_$corner.log" >&2
      echo "run_flow: the $corner timing run failed" >&2; exit 1; }
done

python3 "$ROOT/flow/flow_report.py" \
  --drc "$REPORTS/5_route_drc.rpt" \
  --route-log "$LOGS/5_2_route.log" \
  --antenna "$REPORTS/drt_antennas.log" \
  --slack "$OUT/slack_slow.rpt" "$OUT/slack_fast.rpt"
