#!/usr/bin/env bash
# The stated maximum tap pitch is a real limit: inverters between taps 1.5x
# the maximum apart must give Magic's latch-up errors (LU.2/LU.3), while the
# row at the maximum (in drc_arrays) is clean.
set -uo pipefail
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
out=$build/checks/latchup; rm -rf "$out"; mkdir -p "$out"
python3 "$repo/flow/arrays/make_arrays.py" "$repo/cells" "$out" "$("$build/tool/shgen" max-tap-pitch)" >/dev/null || exit 1
( cd "$out" && TOPS="$out/taprow_far.mag" CELLPATH="$(ls -d "$repo"/cells/*/)" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$repo/flow/magic/drc_report.tcl" </dev/null >magic.log 2>&1 )
grep -E '^(DRCCOUNT |  [0-9])' "$out/magic.log"
grep -Eq '\((LU\.2|LU\.3)\)' "$out/magic.log" && { echo "latchup_limit: taps beyond the maximum give latch-up errors"; exit 0; }
echo "latchup_limit: no latch-up error with taps 1.5x the maximum apart"; exit 1
