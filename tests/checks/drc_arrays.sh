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
jobs=${JOBS:-$(nproc)}
# One Magic per abutment piece (a Magic that has checked one large layout checks the next one
# slower), the sandwiches and tap rows in one (Magic's start-up is most of a small layout's
# check); JOBS side by side. Their reports are joined in layout order.
for m in $tops; do
  case $(basename "$m") in abut_*) echo "$m" > "$out/magic_job_$(basename "$m" .mag).txt";;
                           *) echo "$m" >> "$out/magic_job_small.txt";; esac
done
export CELLPATH="$cellpath" repo out
ls "$out"/magic_job_*.txt | xargs -P "$jobs" -I{} sh -c 'j=$(basename {} .txt); cd "$out" && TOPS="$(cat {})" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$repo/flow/magic/drc_report.tcl" </dev/null >"$j.log" 2>&1' \
  || { echo "drc_arrays: magic failed, see $out/magic_job_*.log"; exit 1; }
grep -hE '^(DRCCOUNT |  [0-9])' "$out"/magic_job_*.log > "$out/magic_drc.lines"
for m in $tops; do awk -v n="$(basename "$m" .mag)" '/^DRCCOUNT /{on = ($2 == n)} on' "$out/magic_drc.lines"; done > "$out/magic_drc.log"
fail=0
report="$out/drc.txt"
{
  echo "# Magic drc(full)"
  cat "$out/magic_drc.log"
  echo "# KLayout $(basename "$deck") (feol, beol, offgrid)"
} > "$report"
n_magic=$(grep -c '^DRCCOUNT ' "$out/magic_drc.log")
[ "$n_magic" -eq "$(echo "$tops" | wc -l)" ] || { echo "drc_arrays: magic reported $n_magic of $(echo "$tops" | wc -l) layouts, see $out/magic_job_*.log"; exit 1; }
grep '^DRCCOUNT ' "$out/magic_drc.log" | awk '$3 != 0 {bad=1} END {exit bad}' || fail=1
for m in $tops; do
  [ -f "${m%.mag}.gds" ] || { echo "drc_arrays: ${m%.mag}.gds was not written"; exit 1; }
done
# The KLayout deck once over all layouts side by side, its errors counted per layout.
python3 "$repo/tests/checks/drc_klayout_layouts.py" "$deck" "$out" $(for m in $tops; do echo "${m%.mag}.gds"; done) >> "$report"
case $? in 0) ;; 1) fail=1;; *) cat "$report"; echo "drc_arrays: the KLayout run failed"; exit 1;; esac
cat "$report"
[ $fail -eq 0 ] && echo "drc_arrays: clean" || echo "drc_arrays: DRC errors found"
exit $fail
