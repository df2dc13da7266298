#!/usr/bin/env bash
# Planted faults for char_sta, on copies of the typical corner's Liberty file in $BUILD: (1) cut off in
# the middle (as a crashed writer would leave it), (2) well-formed text whose tables
# name a template that does not exist (only OpenSTA notices). Each must fail the check.
set -u
typ=$(python3 flow/spec/spec.py corners --role typical) || exit 1
src="lib/sky130_sh_sc_12t__$typ.lib"
dir="$BUILD/char_planted"
mkdir -p "$dir"
[ -f "$src" ] || { echo "char_sta_planted: $src missing"; exit 1; }
head -c $(( $(wc -c <"$src") * 2 / 3 )) "$src" >"$dir/truncated.lib"
sed 's/lu_table_template ("delay_template")/lu_table_template ("delay_template_renamed")/' "$src" >"$dir/notemplate.lib"
cmp -s "$src" "$dir/notemplate.lib" && { echo "char_sta_planted: could not plant the template fault"; exit 1; }
rc=0
for bad in truncated notemplate; do
  if python3 tests/checks/char_sta.py "$dir/$bad.lib"; then
    echo "char_sta_planted: check passed on $bad.lib (should fail)"; rc=1
  else
    echo "char_sta_planted: $bad.lib caught"
  fi
done
exit $rc
