#!/usr/bin/env bash
# The committed Verilog must be exactly what the generator writes from the cell data now.
# usage: func_verilog_fresh.sh [FILE]   (default lib/sky130_sh_sc_12t.v; the planted-fault
# test passes a damaged copy). Exit 0 identical, 1 different, 2 generator/input error.
set -uo pipefail
LIB=sky130_sh_sc_12t
REPO=${REPO:-$PWD}; BUILD=${BUILD:-$REPO/build}
file=${1:-$REPO/lib/$LIB.v}
[ -f "$file" ] || { echo "func_verilog_fresh: $file: missing (run make verilog)"; exit 2; }
out=$BUILD/func_fresh/$LIB.v
mkdir -p "$BUILD/func_fresh"
# Specify values from the typical corner's Liberty file, as make writes them (flow/func.mk).
typ=$(python3 "$REPO/flow/spec/spec.py" corners --role typical) || exit 2
python3 "$REPO/flow/func/verilog_gen.py" --liberty "$REPO/lib/${LIB}__$typ.lib" "$out" $LIB "$REPO"/cells/${LIB}__* || exit 2
if cmp -s "$out" "$file"; then
  echo "func_verilog_fresh: $file equals a fresh generation"
else
  echo "func_verilog_fresh: $file differs from a fresh generation ($out):"
  diff "$out" "$file" | head -20
  exit 1
fi
