#!/usr/bin/env bash
# block_lvs.sh [LVS_OUT]: netgen must report a unique match with no property errors
# (netgen's last line says "Circuits match uniquely" even when properties differ).
out=${1:-$BUILD/block/lvs.out}
[ -r "$out" ] || { echo "block_lvs: $out: missing (run make block)"; exit 1; }
if ! grep -q '^Final result: Circuits match uniquely\.' "$out"; then
  echo "block_lvs: $out: $(grep '^Final result' "$out" || echo 'no final result')"
  exit 1
fi
if grep -qi 'property errors' "$out"; then
  echo "block_lvs: $out: property errors"; grep -i -A3 'property errors were found' "$out" | head
  exit 1
fi
echo "block_lvs: circuits match uniquely, no property errors ($out)"
