#!/usr/bin/env bash
# Planted fault: M3 and M4 of the sized gate made 4x longer (weaker diodes), so Vx rises
# above the band and above |VT1|+VT2; size_vx.py must report it. Damaged copy in build/.
set -euo pipefail
cell=$1
d=$BUILD/checks/size/planted_$cell; mkdir -p "$d"
python3 - "study/cs/$cell.sized.spice" "$d/$cell.sized.spice" <<'PY'
import re, sys
t = open(sys.argv[1]).read()
def weak(m): return m.group(1) + "l=%.2f" % (4 * float(m.group(2)))
t2 = re.sub(r"^(XM[34]\s.*?)l=([0-9.]+)", weak, t, flags=re.M)
assert t2 != t
open(sys.argv[2], "w").write(t2)
PY
exec bash tests/checks/expect_fail.sh -p "Vx exceeds" -p "outside the predicted band" -- \
  python3 tests/checks/size_vx.py "$BUILD/reports/size_$cell.md" "$d/$cell.sized.spice" \
  study/cs/cs_inv_1.sized.spice study/cs/biasmirror_1.spice
