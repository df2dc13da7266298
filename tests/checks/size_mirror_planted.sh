#!/usr/bin/env bash
# Planted fault: two more diode pfets in parallel in the mirror (copies of the diode line),
# so every gate gets ~1/3 of its IB; size_mirror.py must fail. Damaged copy in build/.
set -euo pipefail
d=$BUILD/checks/size/planted_mirror; mkdir -p "$d"
sed -E '/^(\S+)(\s+VBP\s+VBP\s+VPWR.*)$/ { p; s//\1B\2/; p; s/^(\S+)B/\1C/ }' study/cs/biasmirror_1.spice > "$d/biasmirror_1.spice"
[ "$(grep -Ec '\sVBP\s+VBP\s+VPWR' "$d/biasmirror_1.spice")" = 3 ]
exec bash tests/checks/expect_fail.sh -p "IB .*FAIL" -- \
  python3 tests/checks/size_mirror.py "$d/biasmirror_1.spice" study/cs/cs_inv_1.sized.spice
