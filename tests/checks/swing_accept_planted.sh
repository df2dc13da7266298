#!/usr/bin/env bash
# Planted fault: cs_inv_1 claims a high level of only 0.75 V at tt; a static inverter
# driven at 0.75 V does not reach a valid low, so swing_accept.py must fail.
set -euo pipefail
c=sky130_sh_sc_12t__cs_inv_1
d=$BUILD/checks/swing; mkdir -p "$d"
sed -E 's/^(tt_025C_1v80 Y [0-9.]+) [0-9.]+/\1 0.75/' "cells/$c/$c.swing" > "$d/$c.swing"
grep -q '^tt_025C_1v80 Y .* 0.75$' "$d/$c.swing"
exec bash tests/checks/expect_fail.sh -p "inv_1 A=hi: Y = .*FAIL" -- \
  python3 tests/checks/swing_accept.py --swing "$c=$d/$c.swing"
