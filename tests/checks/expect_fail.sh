#!/usr/bin/env bash
# Planted-fault harness: runs a check that must FAIL, and passes only if the
# check exits non-zero and its output contains every pattern given with -p.
# usage: expect_fail.sh -p REGEX [-p REGEX ...] -- CHECK ARGS...
set -uo pipefail
pats=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  case $1 in -p) pats+=("$2"); shift 2;; *) echo "expect_fail: bad argument $1"; exit 2;; esac
done
shift || { echo "expect_fail: missing -- CHECK"; exit 2; }
log=$(mktemp); trap 'rm -f "$log"' EXIT
"$@" >"$log" 2>&1; rc=$?
cat "$log"
# A hang guard stopped the check (flow/machine/hang_guard.py): the machine failed, not the input.
[ $rc -ne 75 ] || { echo "expect_fail: machine fault in the check (exit 75): not a catch"; exit 75; }
[ $rc -ne 0 ] || { echo "expect_fail: the check passed on a damaged input: planted fault NOT caught"; exit 1; }
for p in "${pats[@]}"; do
  grep -Eq -- "$p" "$log" || { echo "expect_fail: check failed but without '$p' in its output"; exit 1; }
done
echo "expect_fail: planted fault caught"
