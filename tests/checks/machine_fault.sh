#!/usr/bin/env bash
# A slow machine planted: runs CMD with the hang guard set tiny (SH_HANG_GUARD_S=GUARD), as if
# the machine were far too slow, and passes only if the outcome is a machine fault: exit 75 and
# a "machine fault: <stage>" line whose stage matches STAGE, with no cell or check verdict (no
# PASS, FAIL, MISMATCH, "caught" or "error:" line) and, with --absent FILE, no output written.
# usage: machine_fault.sh GUARD_S STAGE_REGEX [--absent FILE]... -- CMD [ARG...]
set -uo pipefail
guard=$1 stage=$2; shift 2
absent=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  case $1 in --absent) absent+=("$2"); shift 2;; *) echo "machine_fault: bad argument $1"; exit 2;; esac
done
shift || { echo "machine_fault: missing -- CMD"; exit 2; }
for f in "${absent[@]}"; do rm -f "$f"; done
log=$(mktemp); trap 'rm -f "$log"' EXIT
SH_HANG_GUARD_S=$guard "$@" >"$log" 2>&1; rc=$?
cat "$log"
[ $rc -eq 75 ] || { echo "machine_fault: exit $rc, not 75 (machine fault) with the guard at $guard s"; exit 1; }
grep -Eq "machine fault: $stage" "$log" || { echo "machine_fault: no 'machine fault: $stage' line"; exit 1; }
if grep -Eq '(^|[^a-z_])(PASS|FAIL|MISMATCH)([^A-Za-z]|$)|planted fault caught|[^ ]+: caught|error:' "$log"; then
  echo "machine_fault: a cell or check verdict was given on a machine fault"; exit 1
fi
for f in "${absent[@]}"; do
  [ ! -e "$f" ] || { echo "machine_fault: $f was written although the run stopped on a machine fault"; exit 1; }
done
echo "machine_fault: reported as a machine fault naming its stage"
