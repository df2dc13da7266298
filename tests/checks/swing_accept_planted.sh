#!/usr/bin/env bash
# Planted fault: cs_inv_1 claims a high level of only 0.75 V at the typical corner; a static
# inverter driven at 0.75 V does not reach a valid low, so swing_accept.py must fail. The claim
# is planted in a copy of spec/ (SH_SPEC_ROOT), never in the repository's.
set -euo pipefail
c=cs_inv_1
typ=$(python3 flow/spec/spec.py corners --role typical)
root=$BUILD/checks/swing/root
rm -rf "$root"; mkdir -p "$root"; cp -r spec "$root/spec"
awk -v c=$c -v k="$typ" '$1 == c && $2 == k && $3 == "Y" { $5 = "0.75" } { print }' spec/swings.txt > "$root/spec/swings.txt"
grep -Eq "^$c +$typ +Y +[0-9.]+ +0\.75$" "$root/spec/swings.txt"
SH_SPEC_ROOT=$root exec bash tests/checks/expect_fail.sh -p "inv_1 A=hi: Y = .*FAIL" -- \
  python3 tests/checks/swing_accept.py
