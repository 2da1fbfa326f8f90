#!/usr/bin/env bash
# Command bench "flow": the self-test logic (rtl/banlo_selftest.sv) through
# the kit's stock OpenROAD flow, routed and timed at the slow and fast
# corners by flow/run_flow.sh in $SIGNOFF_DIR. The script prints
# flow.violations and flow.slack_ns; a bench's figure BENCH.NAME is printed
# under NAME, so this bench prints them as
#   violations = N   (row flow_clean)
#   slack_ns = X     (row flow_slack)
# It exits non-zero when the flow fails or a report is missing or unread.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
: "${SIGNOFF_DIR:?the bench runs under signoff, which sets SIGNOFF_DIR}"
out=$(bash flow/run_flow.sh)
names=$(printf '%s\n' "$out" | sed -n 's/^flow\.\(violations\|slack_ns\) = \(.*\)$/\1 = \2/p')
[ "$(printf '%s\n' "$names" | grep -c .)" -eq 2 ] || {
  echo "flow.sh: run_flow.sh did not print both figures" >&2; exit 1; }
printf '%s\n' "$names"
