#!/usr/bin/env bash
# Planted fault: a copy of the generator patched to leave out the only poly contact of the first
# VBP-gated finger (tests/cases/gen/no_vbp_contact.patch, a deliberate test bug, built by
# patched_shgen.sh); that finger's gate no longer reaches VBP and LVS must fail.
# usage: gen_no_vbp_contact.sh CELL     (a cell with a VBP-gated pfet, e.g. cs_inv_1)
set -uo pipefail
short=${1:?usage: gen_no_vbp_contact.sh CELL}
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
cell=sky130_sh_sc_12t__$short
out=$build/planted/no_vbp_contact_$short; rm -rf "$out"; mkdir -p "$out/cells/$cell"
shgen=$("$repo/tests/checks/patched_shgen.sh" "$repo/tests/cases/gen/no_vbp_contact.patch") || { echo "$shgen"; exit 2; }
"$shgen" cell "$repo/cells/$cell/$cell.spice" "$out/cells/$cell/$cell.mag" 2>"$out/gen.log" \
  || { cat "$out/gen.log"; echo "gen_no_vbp_contact: generator failed"; exit 2; }
cmp -s "$out/cells/$cell/$cell.mag" "$repo/cells/$cell/$cell.mag" \
  && { echo "gen_no_vbp_contact: the damaged layout equals the committed one"; exit 2; }
LVS_ONLY=$cell "$repo/tests/checks/lvs_cells.sh" "$out/cells" "$out/lvs" > "$out/lvs.log" 2>&1; rc=$?
cat "$out/lvs.log"
[ $rc -ne 0 ] && grep -q "$cell: FAIL" "$out/lvs.log" && { echo "gen_no_vbp_contact: LVS caught the missing M5 gate contact"; exit 0; }
echo "gen_no_vbp_contact: LVS did NOT catch the missing M5 gate contact"; exit 1
