#!/usr/bin/env bash
# Bad input to the generator: it must exit non-zero with one error line that
# names the cell (or file) and matches the expected cause, and write no .mag.
# usage: gen_bad_input.sh SCHEMATIC 'CAUSE REGEX' [shgen cell options...]
set -uo pipefail
sch=${1:?usage}; want=${2:?usage}; shift 2
build=${BUILD:-$(pwd)/build}
out=$build/checks/gen_bad/$(basename "$sch" .spice).mag
mkdir -p "$(dirname "$out")"; rm -f "$out" "$out.tmp"
err=$("$build/tool/shgen" cell "$@" "$sch" "$out" 2>&1 >/dev/null); rc=$?
echo "exit $rc: $err"
[ $rc -ne 0 ] || { echo "gen_bad_input: generator accepted $sch"; exit 1; }
[ "$(printf '%s\n' "$err" | wc -l)" -eq 1 ] || { echo "gen_bad_input: expected one error line"; exit 1; }
printf '%s' "$err" | grep -Eq "$want" || { echo "gen_bad_input: error does not match '$want'"; exit 1; }
[ ! -e "$out" ] && [ ! -e "$out.tmp" ] || { echo "gen_bad_input: output left behind"; exit 1; }
echo "gen_bad_input: rejected as expected"
