#!/usr/bin/env bash
# block_faults.sh drc_magic|drc_klayout|lvs: planted faults for the block checks. Each makes a
# damaged copy under $BUILD/block/faults, reruns the step's tool on it, and passes only if
# the corresponding check reports the failure.
set -u
kind=${1:?usage: block_faults.sh drc_magic|drc_klayout|lvs}
B=$BUILD/block
F=$B/faults/$kind
rm -rf "$F"; mkdir -p "$F"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"

damaged_gds() {  # the block GDS plus a 0.10 um wide met1 sliver (met1.1 is 0.14) in the margin
  python3 - "$B/block.gds" "$F/block.gds" <<'PY'
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell("block")
top.shapes(ly.layer(68, 20)).insert(db.Box(1000, 1000, 1100, 2000))
ly.write(sys.argv[2])
PY
}

expect_fail() {  # run a check; succeed only if it fails
  if "$@"; then echo "block_faults $kind: the check did NOT catch the planted fault"; exit 1; fi
  echo "block_faults $kind: fault caught"
}

case $kind in
  drc_magic)
    damaged_gds || exit 1
    (cd "$F" && GDS=block.gds TOP=block OUT=drc_magic.rpt $MAGIC "$REPO/flow/block/drc_magic.tcl" </dev/null >magic.log 2>&1) \
      || { echo "block_faults: magic failed, see $F/magic.log"; exit 1; }
    [ -s "$F/drc_magic.rpt" ] || { echo "block_faults: no report, see $F/magic.log"; exit 1; }
    expect_fail bash "$REPO/tests/checks/block_drc_magic.sh" "$F/drc_magic.rpt" ;;
  drc_klayout)
    damaged_gds || exit 1
    klayout -b -r "$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc" -rd input="$F/block.gds" \
      -rd top_cell=block -rd report="$F/drc.lyrdb" -rd feol=true -rd beol=true -rd offgrid=true \
      >"$F/klayout.log" 2>&1 || { echo "block_faults: klayout failed, see $F/klayout.log"; exit 1; }
    [ -s "$F/drc.lyrdb" ] || { echo "block_faults: no report, see $F/klayout.log"; exit 1; }
    expect_fail bash "$REPO/tests/checks/block_drc_klayout.sh" "$F/drc.lyrdb" ;;
  lvs)
    # Swap the outputs of two instances of the same cell in a copy of the Verilog.
    python3 - "$REPO/flow/block/block.v" "$F/block.v" <<'PY' || exit 1
import re, sys
t = open(sys.argv[1]).read()
insts = re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", t, re.M)
by_cell = {}
for cell, name, conns in insts:
    by_cell.setdefault(cell, []).append((name, conns))
pair = next((v for v in by_cell.values() if len(v) >= 8), None)
if not pair:
    sys.exit("block_faults: no cell with 8 instances to swap")
(a, ca), (b, cb) = pair[3], pair[7]
last = lambda c: re.findall(r"\.\w+\(\s*(\w+)\s*\)", c)[-1]
na, nb = last(ca), last(cb)
fix = lambda c, old, new: c[: c.rindex(old)] + new + c[c.rindex(old) + len(old):]
t = t.replace(ca, fix(ca, na, "@@"), 1).replace(cb, fix(cb, nb, na), 1).replace("@@", nb, 1)
open(sys.argv[2], "w").write(t)
print(f"block_faults: swapped {a}.{na} and {b}.{nb}")
PY
    supplies=$(make -s --no-print-directory -C "$REPO" block-supplies) || exit 1
    python3 "$REPO/flow/block/v2spice.py" "$F/block.v" "$REPO/lib/sky130_sh_sc_12t.cdl" "$F/block.ref.spice" $supplies || exit 1
    LIB_CDL="$REPO/lib/sky130_sh_sc_12t.cdl" netgen -batch lvs "$B/block.lvs.spice block" "$F/block.ref.spice block" \
      "$REPO/flow/block/lvs_setup.tcl" "$F/lvs.out" >"$F/netgen.log" 2>&1
    grep -q '^Final result' "$F/lvs.out" 2>/dev/null || { echo "block_faults: netgen gave no result, see $F/netgen.log"; exit 1; }
    expect_fail bash "$REPO/tests/checks/block_lvs.sh" "$F/lvs.out" ;;
  *) echo "block_faults: unknown kind $kind"; exit 1 ;;
esac
