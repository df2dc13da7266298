#!/usr/bin/env bash
# Planted: one laid-out cell's .mag removed from a copy of cells/. Every check that loops over the
# laid-out cells must fail on it, naming the cell, because spec/cells.txt says its layout is built
# (lvs_cells.sh; make_arrays.py, which drc_arrays, latchup_limit and vbp_row use). The same copy
# passes when a spec copy marks that cell's layout as not built: the spec decides, not the file.
set -uo pipefail
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
lib=$(python3 "$repo/flow/spec/spec.py" lib) || exit 2
cell=${lib}__buf_2
out=$build/planted/mag_removed; rm -rf "$out"; mkdir -p "$out"
cp -r "$repo/cells" "$out/cells" && rm "$out/cells/$cell/$cell.mag" || exit 2
pitch=$("$build/tool/shgen" max-tap-pitch) || exit 2
want="$cell.mag: missing, but spec/cells.txt says its layout is built"
ef="$repo/tests/checks/expect_fail.sh"
# lvs_cells compares only the damaged cell (LVS_ONLY): the others are lvs_cells' own run.
LVS_ONLY=$cell bash "$ef" -p "$cell: FAIL .*missing, but spec/cells.txt says its layout is built" -- \
  bash "$repo/tests/checks/lvs_cells.sh" "$out/cells" "$out/lvs" || exit 1
bash "$ef" -p "$want" -- python3 "$repo/flow/arrays/make_arrays.py" "$out/cells" "$out/arrays" "$pitch" || exit 1
# The spec marks buf_2's layout (and the views made from it) as not built: both pass.
mkdir -p "$out/root" && cp -r "$repo/spec" "$out/root/spec" || exit 2
sed -i -E 's/^(buf_2 +static +buf +logic +brief +)- *$/\1cdl,mag,lef,liberty | planted: layout removed/' "$out/root/spec/cells.txt"
grep -q '^buf_2 .*planted: layout removed' "$out/root/spec/cells.txt" || { echo "spec_mag_removed: could not edit the spec copy"; exit 2; }
LVS_ONLY=$cell SH_SPEC_ROOT=$out/root bash "$repo/tests/checks/lvs_cells.sh" "$out/cells" "$out/lvs_pending" >"$out/lvs_pending.log" 2>&1 \
  || { cat "$out/lvs_pending.log"; echo "spec_mag_removed: lvs_cells failed although the spec marks $cell not built"; exit 1; }
grep -q "$cell: not checked (spec/cells.txt: layout pending" "$out/lvs_pending.log" \
  || { echo "spec_mag_removed: lvs_cells did not report $cell as pending"; exit 1; }
SH_SPEC_ROOT=$out/root python3 "$repo/flow/arrays/make_arrays.py" "$out/cells" "$out/arrays_pending" "$pitch" >/dev/null \
  || { echo "spec_mag_removed: make_arrays failed although the spec marks $cell not built"; exit 1; }
echo "spec_mag_removed: a missing .mag fails the checks unless the spec marks the cell not built"
