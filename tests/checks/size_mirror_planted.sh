#!/usr/bin/env bash
# Planted fault: the mirror's diode pfet (every finger of it) tripled in the extracted
# netlist, so every gate gets ~1/3 of its IB; size_mirror.py must fail. Damaged copy in build/.
# The damage is in the mirror, the same at every corner and whatever the number of gates it
# feeds: one gate at the typical corner shows it.
set -euo pipefail
m=sky130_sh_sc_12t__biasmirror_1; g=sky130_sh_sc_12t__cs_inv_1
d=$BUILD/checks/size/planted_mirror; mkdir -p "$d"
python3 - "$BUILD/ext/$m.pex.spice" "$d/$m.pex.spice" <<'PY'
import re, sys
out, n = [], 0
for line in open(sys.argv[1]):
    out.append(line)
    f = line.split()
    if len(f) > 5 and f[0][0] in "xX" and "pfet" in f[5] and f[1] == f[2] == "VBP" and f[3] == "VPWR":
        out += [f[0] + "B " + line.split(None, 1)[1], f[0] + "C " + line.split(None, 1)[1]]
        n += 1
assert n, "no diode pfet found"
open(sys.argv[2], "w").write("".join(out))
PY
exec bash tests/checks/expect_fail.sh -p "IB .*FAIL" -- \
  python3 tests/checks/size_mirror.py --typical --gate-counts 1 "$d/$m.pex.spice" "$BUILD/ext/$g.pex.spice" "cells/$g/$g.spice"
