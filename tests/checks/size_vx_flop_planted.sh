#!/usr/bin/env bash
# Planted fault: in an extracted CS flop, M3 and M4 of one gate (the two devices from its node X
# to VGND; X is an M5 drain, M5 being gated by VBP) made 4x longer, so that gate's Vx rises
# above its band and above |VT1|+VT2; flop_vx.py must report it. Damaged copy in build/.
# The damaged gate is weaker at every corner: the typical one shows it.
# usage: size_vx_flop_planted.sh CELL   (e.g. cs_dfrtp_1)
set -euo pipefail
cell=$1; lib=sky130_sh_sc_12t
d=$BUILD/checks/size/planted_$cell; mkdir -p "$d"
python3 - "$BUILD/ext/${lib}__$cell.pex.spice" "$d/${lib}__$cell.pex.spice" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
devs = [l.split() for l in text.splitlines() if l[:1] in "xX" and len(l.split()) > 5]
xs = sorted({f[3] if f[1] == "VPWR" else f[1] for f in devs if f[2] == "VBP" and "pfet" in f[5]})
assert xs, "no M5 (pfet gated by VBP) found"
x = xs[0]
lines, n = [], 0
for line in text.splitlines(keepends=True):
    f = line.split()
    if len(f) > 5 and f[0][0] in "xX" and {f[1], f[3]} == {x, "VGND"}:
        line = re.sub(r"\bl=([0-9.]+)", lambda m: "l=%.3f" % (4 * float(m.group(1))), line)
        n += 1
    lines.append(line)
assert n >= 2, f"M3/M4 of node {x} not found"
open(sys.argv[2], "w").write("".join(lines))
print(f"planted: M3/M4 of node {x} made 4x longer")
PY
exec bash tests/checks/expect_fail.sh -p "FAIL .*(outside the predicted band|Vx exceeds)" -- \
  python3 flow/cs/flop_vx.py --typical "$d/${lib}__$cell.pex.spice" "$BUILD/ext/${lib}__biasmirror_1.pex.spice" \
  "$BUILD/reports/size_cs_inv_1.md" "$BUILD/reports/size_cs_nand2_1.md"
