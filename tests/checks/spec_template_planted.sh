#!/usr/bin/env bash
# Planted faults for spec_template: for every figure of the template, a copy of spec/ with that one
# figure one step off (a count by one, a length by the 0.005 um grid) must fail the check, and the
# failure must name that figure.
# usage: spec_template_planted.sh   (from the repository root; copies under $BUILD/checks)
set -uo pipefail
root=${BUILD:-build}/checks/spec_template
rc=0
for fig in tracks track_pitch row_height site_width rail_width vbp_track; do
  d=$root/$fig
  rm -rf "$d"; mkdir -p "$d"; cp -r spec "$d/spec"
  awk -v f="$fig" '$1 == f { $2 = ($3 == "um") ? sprintf("%.3f", $2 + 0.005) : $2 + 1 } { print }' \
    spec/library.txt > "$d/spec/library.txt"
  if cmp -s spec/library.txt "$d/spec/library.txt"; then
    echo "spec_template_planted: no row $fig in spec/library.txt to plant"; rc=1; continue
  fi
  echo "spec_template_planted: $(grep "^$fig " "$d/spec/library.txt")"
  bash tests/checks/expect_fail.sh -p "^spec_template: $fig: " -- \
    python3 tests/checks/spec_template.py --spec "$d" || rc=1
done
exit $rc
