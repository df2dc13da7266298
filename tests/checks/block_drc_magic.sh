#!/usr/bin/env bash
# block_drc_magic.sh [REPORT]: the routed block's Magic drc(full) report must say "total 0".
rpt=${1:-$BUILD/block/drc_magic.rpt}
[ -r "$rpt" ] || { echo "block_drc_magic: $rpt: missing (run make block)"; exit 1; }
total=$(awk '/^total / {print $2}' "$rpt")
[ -n "$total" ] || { echo "block_drc_magic: $rpt: no 'total' line"; exit 1; }
if [ "$total" != 0 ]; then
  echo "block_drc_magic: $total Magic DRC errors in the block:"
  grep -v '^total ' "$rpt" | head -20
  exit 1
fi
echo "block_drc_magic: 0 errors ($rpt)"
