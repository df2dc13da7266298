#!/usr/bin/env bash
# Planted fault: a copy of the generator patched to leave out the routed metal of one inner
# node of a flop (PATCH: a deliberate test bug naming the net, built by patched_shgen.sh). The
# damaged layout must fail LVS (mode lvs) and, extracted, must disagree with the Verilog model
# (mode sim); mode both checks both on one generation (the generation is the expensive part).
# usage: gen_cut_node.sh lvs|sim|both CELL PATCH
set -uo pipefail
mode=${1:?usage: gen_cut_node.sh lvs|sim|both CELL PATCH}; short=${2:?}; patchfile=${3:?}
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
cell=sky130_sh_sc_12t__$short
fault=$(basename "$patchfile" .patch)
out=$build/planted/cut_${mode}_${short}_$fault; rm -rf "$out"; mkdir -p "$out/cells/$cell"
shgen=$("$repo/tests/checks/patched_shgen.sh" "$patchfile") || { echo "$shgen"; exit 2; }
"$shgen" cell "$repo/cells/$cell/$cell.spice" "$out/cells/$cell/$cell.mag" 2>"$out/gen.log" \
  || { cat "$out/gen.log"; echo "gen_cut_node: generator failed"; exit 2; }
cmp -s "$out/cells/$cell/$cell.mag" "$repo/cells/$cell/$cell.mag" \
  && { echo "gen_cut_node: the damaged layout equals the committed one ($patchfile cut nothing)"; exit 2; }
LVS_ONLY=$cell "$repo/tests/checks/lvs_cells.sh" "$out/cells" "$out/lvs" > "$out/lvs.log" 2>&1; lvs_rc=$?
cat "$out/lvs.log"
if [ "$mode" != sim ]; then
  [ $lvs_rc -ne 0 ] && grep -q "$cell: FAIL" "$out/lvs.log" || { echo "gen_cut_node: LVS did NOT catch the cut node ($fault)"; exit 1; }
  echo "gen_cut_node: LVS caught the cut node ($fault)"
  [ "$mode" = lvs ] && exit 0
fi
pex=$out/lvs/ext/$cell.pex.spice
[ -s "$pex" ] || { echo "gen_cut_node: $pex was not extracted"; exit 2; }
python3 "$repo/tests/checks/func_spice.py" --cells "$short" --corners tt --out "$out/sim" --netlist "$short=$pex" > "$out/sim.log" 2>&1; rc=$?
tail -5 "$out/sim.log"
[ $rc -ne 75 ] || { echo "gen_cut_node: machine fault in the simulation (exit 75): not a catch"; exit 75; }
[ $rc -eq 1 ] && grep -q "MISMATCH $cell" "$out/sim.log" && { echo "gen_cut_node: simulation caught the cut node ($fault)"; exit 0; }
echo "gen_cut_node: simulation did NOT catch the cut node ($fault) (exit $rc)"; exit 1
