#!/usr/bin/env bash
# Planted fault for char_yosys: a copy of the typical corner's Liberty file whose flops lost their ff
# group (as a writer that dropped sequential data would leave it) must fail the check:
# Yosys then has no flop to map the design's registers to.
set -u
typ=$(python3 flow/spec/spec.py corners --role typical) || exit 1
src="${CHAR_YOSYS_SRC:-lib/sky130_sh_sc_12t__$typ.lib}"
dir="$BUILD/char_planted"
mkdir -p "$dir"
[ -f "$src" ] || { echo "char_yosys_planted: $src missing"; exit 1; }
python3 - "$src" "$dir/noff.lib" <<'PY'
import re, sys
t = open(sys.argv[1]).read()
n = re.sub(r"\n    ff \([^)]*\) \{.*?\n    \}\n", "\n", t, flags=re.S)
if n == t:
    sys.exit("char_yosys_planted: no ff group to remove")
open(sys.argv[2], "w").write(n)
PY
[ $? -eq 0 ] || exit 1
if python3 tests/checks/char_yosys.py "$dir/noff.lib"; then
  echo "char_yosys_planted: check passed on a Liberty file without ff groups (should fail)"; exit 1
fi
echo "char_yosys_planted: flops without ff groups caught"
