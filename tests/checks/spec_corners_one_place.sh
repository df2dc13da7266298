#!/usr/bin/env bash
# Corners appear in one place: no tracked file outside spec/ writes a corner name (or its
# temperature field, the second of the name, as a name built by hand would hold it), except
# generated files (lib/, .mag, the schematics a tool wrote: first line `* GENERATED`), reports
# (build/, not tracked) and documentation (*.md, doc/). The names come from spec/corners.txt, so
# a new corner is covered.
# Prints "CORNER NAME file:line: text" for each and fails if there is any.
# usage: spec_corners_one_place.sh [FILE_OR_DIR...]   (default: the tracked files; the planted case
#        tests/cases/spec_planted is scanned only when named)
set -uo pipefail
cd "${REPO:-.}"
names=$(python3 flow/spec/spec.py corners) || exit 2
pat=$(for n in $names; do echo "$n"; cut -d_ -f2 <<<"$n"; done | sort -u | paste -sd'|')
if [ $# -gt 0 ]; then
  mapfile -t files < <(find "$@" -type f | sort)
else
  mapfile -t files < <(git ls-files | grep -vE '^(spec|lib|doc|tests/cases/spec_planted)/|\.md$|\.mag$')
fi
[ ${#files[@]} -gt 0 ] || { echo "spec_corners_one_place: no file to scan in ${*:-the tracked files}"; exit 2; }
scan=()
for f in "${files[@]}"; do
  [ -f "$f" ] || continue
  head -1 "$f" | grep -q '^\* GENERATED' || scan+=("$f")
done
hits=$(grep -nIHE -- "$pat" "${scan[@]}" || true)
if [ -n "$hits" ]; then
  while IFS= read -r h; do echo "CORNER NAME $h"; done <<<"$hits"
  echo "spec_corners_one_place: $(wc -l <<<"$hits") line(s) name a corner outside spec/: take it from spec/corners.txt (flow/spec/spec.py)"
  exit 1
fi
echo "spec_corners_one_place: no corner name ($names) outside spec/ in ${#scan[@]} files"
