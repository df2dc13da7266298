#!/usr/bin/env bash
# run_step.sh NAME LOG OUTPUT CMD...: run one block step with its log, time it into
# $(dirname LOG)/time_NAME.txt, and fail in one line (naming the log) if CMD fails or OUTPUT
# is missing afterwards. OUTPUT is removed first so a stale file never passes for a new one.
set -u
name=$1 log=$2 out=$3; shift 3
rm -f "$out"
echo "block: $name ..."
start=$(date +%s%N)
# The cost table (flow/machine/cost_report.py) has each step as block/NAME.
if [ -n "${SH_COST_DIR:-}" ]; then
  python3 "$(dirname "$0")/../machine/run_stage.py" "$SH_COST_DIR" "block/$name" -- "$@" >"$log" 2>&1
else
  "$@" >"$log" 2>&1
fi
rc=$?
end=$(date +%s%N)
secs=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.2f", (b - a) / 1e9 }')
if [ $rc -ne 0 ] || [ ! -s "$out" ]; then
  err=$(grep -m1 -E '^(block|merge|drc_magic|extract|sta)\.tcl:.*|v2spice.py:|^Error' "$log" | grep -v ' done (' || true)
  echo "block: $name failed (exit $rc${err:+: $err}); see $log" >&2
  rm -f "$out"
  exit 1
fi
printf '%.2f\n' "$secs" > "$(dirname "$log")/time_$name.txt"
echo "block: $name done in $(printf '%.1f' "$secs") s"
