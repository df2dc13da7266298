#!/usr/bin/env bash
# The unmet list gates a release. (1) With no check results every row of the spec is unmet:
# `unmet.py --release` refuses. (2) A planted root whose spec holds one built cell (fill_1) with
# every view present and every check of views.txt passed in its ctest results: the list is
# empty and the release is allowed. (3) The same with one of those checks failed: refused,
# naming the cell, each view that check proves and the check.
set -uo pipefail
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
u="python3 $repo/flow/spec/unmet.py"
out=$build/planted/unmet_release; rm -rf "$out"; mkdir -p "$out"
$u --ctest-xml "$out/none.xml" --release >"$out/none.log" 2>&1; rc=$?
[ $rc -eq 1 ] && grep -q "^release refused: the unmet list holds [1-9]" "$out/none.log" \
  || { tail -3 "$out/none.log"; echo "unmet_release: release not refused without check results (exit $rc)"; exit 1; }
lib=$(python3 "$repo/flow/spec/spec.py" lib) || exit 2
root=$out/root; mkdir -p "$root/spec" "$root/cells" || exit 2
cp "$repo"/spec/*.txt "$root/spec/" && cp -r "$repo/lib" "$root/lib" && cp -r "$repo/cells/${lib}__fill_1" "$root/cells/" || exit 2
grep -E '^(#|fill_1 )' "$repo/spec/cells.txt" >"$root/spec/cells.txt"
grep -E '^(#|fill_1 )' "$repo/spec/widths.txt" >"$root/spec/widths.txt"
# (budgets.txt is no row of the list, and its char budget names a figure: emptied with figures.txt)
for f in usecases faults figures swings budgets; do grep '^#' "$repo/spec/$f.txt" >"$root/spec/$f.txt"; done
checks=$(awk '!/^#/ && NF {print $2}' "$root/spec/views.txt" | tr ',' '\n' | sort -u)
junit() {  # junit FAILED_CHECK: every check passed but FAILED_CHECK
  echo '<?xml version="1.0" encoding="UTF-8"?><testsuite name="planted">'
  for c in $checks; do
    if [ "$c" = "$1" ]; then echo "<testcase name=\"$c\" status=\"fail\"><failure message=\"planted\"/></testcase>"
    else echo "<testcase name=\"$c\" status=\"run\"/>"; fi
  done
  echo '</testsuite>'
}
junit none >"$out/all_passed.xml"; junit lvs_cells >"$out/lvs_failed.xml"
$u --root "$root" --ctest-xml "$out/all_passed.xml" --cost /dev/null --release >"$out/met.log" 2>&1; rc=$?
[ $rc -eq 0 ] && grep -q "^unmet: 0$" "$out/met.log" && grep -q "^release: the unmet list is empty" "$out/met.log" \
  || { cat "$out/met.log"; echo "unmet_release: a fully met planted spec was refused (exit $rc)"; exit 1; }
$u --root "$root" --ctest-xml "$out/lvs_failed.xml" --cost /dev/null --release >"$out/lvs.log" 2>&1; rc=$?
# lvs_cells proves two views (views.txt: schematic and mag): a row for each.
[ $rc -eq 1 ] && grep -q "^cell fill_1: mag not proven: lvs_cells failed" "$out/lvs.log" \
  && grep -q "^cell fill_1: schematic not proven: lvs_cells failed" "$out/lvs.log" && grep -q "^unmet: 2$" "$out/lvs.log" \
  || { cat "$out/lvs.log"; echo "unmet_release: a failed lvs_cells did not make fill_1 unmet (exit $rc)"; exit 1; }
echo "unmet_release: refused with rows (none.log: $(tail -1 "$out/none.log")), allowed with none, refused on one failed check"
