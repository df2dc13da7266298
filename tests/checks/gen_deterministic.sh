#!/usr/bin/env bash
# Layouts do not depend on the machine or its load: CELL generated again on one core (taskset to
# the first CPU this run may use) must equal, byte for byte, the committed .mag, which make
# generated with every core (generated_files_equal ties the two). Budgets are deterministic counts
# and the CP-SAT worker count is fixed in the tool, not taken from the machine.
# usage: gen_deterministic.sh CELL [SHGEN CELL OPTIONS...]   (options: test-only, e.g. --workers 1)
set -uo pipefail
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
[ $# -ge 1 ] || { echo "usage: gen_deterministic.sh CELL [SHGEN OPTIONS...]"; exit 2; }
lib=$(python3 "$repo/flow/spec/spec.py" lib) || exit 2
short=$1; c=${lib}__$1; shift
sch=$repo/cells/$c/$c.spice; ref=$repo/cells/$c/$c.mag
[ -f "$sch" ] && [ -f "$ref" ] || { echo "gen_deterministic: $ref or $sch missing"; exit 2; }
out=$build/checks/gen_deterministic/$c${1:+_planted}; rm -rf "$out"; mkdir -p "$out"
# One CPU of those this run may use, picked by the cell's name, so that two of these checks side by
# side (ctest -j) are pinned to different CPUs where there are two.
cpu=$(python3 -c 'import os, sys, zlib; a = sorted(os.sched_getaffinity(0)); print(a[zlib.crc32(sys.argv[1].encode()) % len(a)])' "$short")
taskset -c "$cpu" "$build/tool/shgen" cell "$@" "$sch" "$out/$c.mag" 2>"$out/gen.log"; rc=$?
[ $rc -eq 0 ] || { cat "$out/gen.log"; echo "gen_deterministic: shgen failed on $c (exit $rc)"; exit "$rc"; }
if cmp -s "$out/$c.mag" "$ref"; then
  echo "gen_deterministic: $c: identical on CPU $cpu alone and on every core (the committed .mag)"
else
  echo "gen_deterministic: $c: DIFFERS on CPU $cpu alone ($out/$c.mag) from the committed .mag: $(diff "$out/$c.mag" "$ref" | grep -c '^[<>]') line(s)"
  exit 1
fi
