#!/usr/bin/env bash
# The committed Verilog must be exactly what the generator writes from the cell data now.
# This is the one check of lib/*.v against its generation: generated_files_equal leaves it here.
# usage: func_verilog_fresh.sh [FILE]   (default: lib/sky130_sh_sc_12t.v as committed at git
# HEAD; the planted-fault test passes a damaged copy). Exit 0 identical, 1 different,
# 2 generator/input error.
set -uo pipefail
LIB=sky130_sh_sc_12t
REPO=${REPO:-$PWD}; BUILD=${BUILD:-$REPO/build}
mkdir -p "$BUILD/func_fresh"
file=${1:-}
if [ -z "$file" ]; then
  # The committed text, not the work tree's (make has just rewritten that one).
  file=$BUILD/func_fresh/committed.$LIB.v
  git -C "$REPO" show "HEAD:lib/$LIB.v" > "$file" 2>/dev/null \
    || { echo "func_verilog_fresh: lib/$LIB.v: not committed at git HEAD of $REPO"; exit 2; }
fi
[ -f "$file" ] || { echo "func_verilog_fresh: $file: missing (run make verilog)"; exit 2; }
out=$BUILD/func_fresh/$LIB.v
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
