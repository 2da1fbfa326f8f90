#!/usr/bin/env bash
# Bench of the self-test logic (rtl/banlo_selftest.sv) in Icarus, run by
# signoff as a command bench from the project's root, working in
# $SIGNOFF_DIR. Two benches:
#   tests/rtl/tb_selftest.sv  self-checking, around the model's curve
#                             (tests/cases/selftest_curve_tt.txt): prints
#                             selftest.failures = N
#   tests/rtl/tb_reset.sv     reset test: prints selftest.x_outputs = N
# It prints the benches' lines and the figures failures and x_outputs, and
# exits non-zero if a compile or a run fails or a figure line is missing.
# SELFTEST_CURVE names another curve file of the same form ("code f_hz",
# 128 lines; lines starting with # are comments, which the script drops
# before the bench reads the file) for design runs.
set -u

out="${SIGNOFF_DIR:?selftest: SIGNOFF_DIR is not set}"
curve="${SELFTEST_CURVE:-tests/cases/selftest_curve_tt.txt}"
case "$curve" in /*) ;; *) curve="$PWD/$curve" ;; esac
if [ ! -r "$curve" ]; then
  echo "selftest: curve file $curve is missing" >&2
  exit 1
fi
for t in iverilog vvp; do
  command -v "$t" >/dev/null || { echo "selftest: $t is missing" >&2; exit 1; }
done

rc=0
# compile and run one bench; its log goes to $out/NAME.log
run() {
  local name="$1"; shift
  local t0 t1
  if ! iverilog -g2012 -Wall -o "$out/$name.vvp" -s "$name" rtl/banlo_selftest.sv "tests/rtl/$name.sv" \
       > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    echo "selftest: $name does not compile" >&2
    rc=1
    return
  fi
  t0=$(date +%s)
  if ! vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1; then
    tail -n 20 "$out/$name.log" >&2
    echo "selftest: $name run failed" >&2
    rc=1
  fi
  t1=$(date +%s)
  echo "selftest: $name ran in $((t1 - t0)) s (log $out/$name.log)"
}

# A bench's last line is "selftest.NAME = N"; it is echoed, and its figure
# printed as signoff reads a bench's figures, "NAME = N" (NAME = failures or
# x_outputs under the bench selftest). Exactly one such line, or none is printed.
figure() {
  local name="$1" log="$2" lines
  lines=$(grep -E "^selftest\.$name = [0-9]+\$" "$log" 2>/dev/null)
  if [ "$(printf '%s\n' "$lines" | grep -c .)" != 1 ]; then
    echo "selftest: $log has no single line 'selftest.$name = N'" >&2
    rc=1
    return
  fi
  echo "$lines"
  echo "$name = ${lines##* = }"
}

# the committed curve says in its comment lines which model run wrote it
grep -v '^#' "$curve" > "$out/curve.txt" || { echo "selftest: $curve has no values" >&2; exit 1; }
run tb_selftest "+curve=$out/curve.txt"
run tb_reset
grep -E '^(FAIL|unknown)' "$out/tb_selftest.log" "$out/tb_reset.log" 2>/dev/null
figure failures "$out/tb_selftest.log"
figure x_outputs "$out/tb_reset.log"
exit $rc
