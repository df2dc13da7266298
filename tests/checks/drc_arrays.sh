#!/usr/bin/env bash
# Check 1: Magic DRC (drc(full)) and the kit's KLayout deck find zero errors on
# every row cell between two taps, on the abutment array (all ordered pairs,
# normal, mirrored and x-flipped rows) and on tap rows at the maximum tap pitch.
# usage: drc_arrays.sh CELLDIR OUTDIR      (CELLDIR: cells/ or a damaged copy)
#        DRC_ONLY=REGEX drc_arrays.sh ...   planted-fault runs: only the layouts named by REGEX
# Writes OUTDIR/drc.txt; exit 0 only if every count is zero.
set -uo pipefail
celldir=$(cd "${1:?usage: drc_arrays.sh CELLDIR OUTDIR}" && pwd) || exit 1; out=${2:?usage: drc_arrays.sh CELLDIR OUTDIR}
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || { echo "drc_arrays: $deck: KLayout deck missing"; exit 1; }
pitch=$("$build/tool/shgen" max-tap-pitch) || { echo "drc_arrays: $build/tool/shgen: cannot read the tap pitch"; exit 1; }
rm -rf "$out"; mkdir -p "$out"; out=$(cd "$out" && pwd)
python3 "$repo/flow/arrays/make_arrays.py" "$celldir" "$out" "$pitch" >/dev/null || exit 1
tops=$(ls "$out"/sandwich_*.mag "$out"/abut_*.mag "$out"/taprow_fill.mag "$out"/taprow_inv.mag)
# DRC_ONLY (planted-fault runs only): check just the layouts whose names match this regex.
[ -n "${DRC_ONLY:-}" ] && tops=$(echo "$tops" | grep -E "/(${DRC_ONLY})\.mag$")
[ -n "$tops" ] || { echo "drc_arrays: no layout to check (DRC_ONLY='${DRC_ONLY:-}')"; exit 1; }
cellpath=$(ls -d "$celldir"/*/)
# One Magic per layout, JOBS side by side; their logs are joined in layout order.
export CELLPATH="$cellpath" repo out
echo "$tops" | xargs -P "${JOBS:-$(nproc)}" -I{} sh -c 'n=$(basename {} .mag); cd "$out" && TOPS={} magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$repo/flow/magic/drc_report.tcl" </dev/null >"magic_drc_$n.log" 2>&1' \
  || { echo "drc_arrays: magic failed, see $out/magic_drc_*.log"; exit 1; }
for m in $tops; do cat "$out/magic_drc_$(basename "$m" .mag).log"; done > "$out/magic_drc.log"
fail=0
report="$out/drc.txt"
{
  echo "# Magic drc(full)"
  grep -E '^(DRCCOUNT |  [0-9])' "$out/magic_drc.log"
  echo "# KLayout $(basename "$deck") (feol, beol, offgrid)"
} > "$report"
n_magic=$(grep -c '^DRCCOUNT ' "$out/magic_drc.log")
[ "$n_magic" -eq "$(echo "$tops" | wc -l)" ] || { echo "drc_arrays: magic reported $n_magic of $(echo "$tops" | wc -l) layouts, see $out/magic_drc.log"; exit 1; }
grep '^DRCCOUNT ' "$out/magic_drc.log" | awk '$3 != 0 {bad=1} END {exit bad}' || fail=1
for m in $tops; do
  [ -f "${m%.mag}.gds" ] || { echo "drc_arrays: ${m%.mag}.gds was not written"; exit 1; }
done
for m in $tops; do echo "${m%.mag}.gds $(basename "${m%.mag}")"; done | xargs -P "${JOBS:-$(nproc)}" -n 2 sh -c \
  'klayout -b -r "$0" -rd input="$1" -rd top_cell="$2" -rd report="${1%.gds}.lyrdb" -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 >"${1%.gds}.klayout.log" 2>&1' "$deck"
for m in $tops; do
  r=${m%.mag}.lyrdb; top=$(basename "${m%.mag}")
  [ -f "$r" ] || { echo "drc_arrays: KLayout wrote no report for $top, see ${m%.mag}.klayout.log"; exit 1; }
  n=$(grep -c '<item>' "$r")
  echo "KLAYOUT $top $n" >> "$report"
  grep -o "<category>'[^']*'</category>" "$r" | sort | uniq -c | sed 's/^/  /' >> "$report"
  [ "$n" -eq 0 ] || fail=1
done
cat "$report"
[ $fail -eq 0 ] && echo "drc_arrays: clean" || echo "drc_arrays: DRC errors found"
exit $fail
