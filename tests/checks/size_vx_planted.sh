#!/usr/bin/env bash
# Planted fault: M3 and M4 of the extracted gate made 4x longer (weaker diodes), so Vx rises
# above the band and above |VT1|+VT2; size_vx.py must report it. M3/M4 are the devices
# gated by the output (named in the sizing report). Damaged copy in build/.
set -euo pipefail
cell=$1; lib=sky130_sh_sc_12t
rep=$BUILD/reports/size_$cell.md
d=$BUILD/checks/size/planted_$cell; mkdir -p "$d"
python3 - "$BUILD/ext/${lib}__$cell.pex.spice" "$d/${lib}__$cell.pex.spice" "$rep" <<'PY'
import re, sys
out = re.search(r"output `(\S+)`", open(sys.argv[3]).read()).group(1)
lines, n = [], 0
for line in open(sys.argv[1]):
    f = line.split()
    if len(f) > 5 and f[0][0] in "xX" and f[2] == out and "VGND" in (f[1], f[3]):
        line = re.sub(r"\bl=([0-9.]+)", lambda m: "l=%.3f" % (4 * float(m.group(1))), line)
        n += 1
    lines.append(line)
assert n >= 2, "M3/M4 not found"
open(sys.argv[2], "w").write("".join(lines))
PY
exec bash tests/checks/expect_fail.sh -p "Vx exceeds" -p "outside the predicted band" -- \
  python3 tests/checks/size_vx.py "$rep" "$d/${lib}__$cell.pex.spice" \
  "$BUILD/ext/${lib}__cs_inv_1.pex.spice" "$BUILD/ext/${lib}__biasmirror_1.pex.spice"
