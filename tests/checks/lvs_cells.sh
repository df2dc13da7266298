#!/usr/bin/env bash
# Check 2: every cell's layout, extracted by Magic, matches its hand-written
# schematic uniquely in netgen (no property errors). Cells without devices
# (tap, fill), which netgen does not compare, must extract with no devices and
# exactly the schematic's ports.
# usage: lvs_cells.sh CELLDIR OUTDIR [EXTDIR]   (layouts from CELLDIR; schematics always from cells/)
#        EXTDIR: the extractions make wrote from CELLDIR with the same flow/magic/cell_views.tcl
#        (build/ext for cells/), compared instead of extracting each cell again
#        LVS_ONLY=REGEX lvs_cells.sh ...  planted-fault runs: only the damaged cells named by REGEX
set -uo pipefail
celldir=$(cd "${1:?usage: lvs_cells.sh CELLDIR OUTDIR [EXTDIR]}" && pwd) || exit 1
out=${2:?usage: lvs_cells.sh CELLDIR OUTDIR [EXTDIR]}
made=${3:-}
repo=${REPO:-$(pwd)}
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
[ -f "$setup" ] || { echo "lvs_cells: $setup: netgen setup missing"; exit 1; }
rm -rf "$out"; mkdir -p "$out/gds" "$out/ext"; out=$(cd "$out" && pwd)
ports() { awk 'tolower($1)==".subckt"{for(i=3;i<=NF;i++) if($i !~ /=/) print $i; exit}' "$1" | sort | tr '\n' ' '; }
devices() { awk 'tolower($1)==".subckt"{s=1;next} tolower($1)==".ends"{s=0} s && /^[XxMm]/' "$1" | wc -l; }
# The cells come from the spec: every cell whose layout it says is built must be here.
cells=$(python3 "$repo/flow/spec/spec.py" cells --with mag --full) || exit 2
pending=$(python3 "$repo/flow/spec/spec.py" cells --release brief --without mag --full) || exit 2
fail=0
for c in $pending; do echo "$c: not checked (spec/cells.txt: layout pending; in the unmet list)"; done
for d in "$celldir"/*/; do
  d=$(basename "$d")
  grep -qw -- "$d" <<<"$cells $pending" || { echo "$d: FAIL a cell folder that spec/cells.txt does not list"; fail=1; }
done
# LVS_ONLY (planted-fault runs only): compare just the cells whose names match this regex.
[ -n "${LVS_ONLY:-}" ] && cells=$(echo $cells | tr ' ' '\n' | grep -E "^(${LVS_ONLY})$")
n=0; total=$(echo "$cells" | wc -w)
for c in $cells; do
  n=$((n+1))
  mag="$celldir/$c/$c.mag"; ref="$repo/cells/$c/$c.spice"
  [ -f "$mag" ] || { echo "[$n/$total] $c: FAIL $mag missing, but spec/cells.txt says its layout is built"; fail=1; continue; }
  [ -f "$ref" ] || { echo "lvs_cells: $ref: hand schematic missing"; fail=1; continue; }
  if [ -n "$made" ]; then
    lay="$made/$c.lvs.spice"
    [ -s "$lay" ] || { echo "[$n/$total] $c: FAIL $lay missing (run make views)"; fail=1; continue; }
  else
    mkdir -p "$out/scratch/$c"
    ( cd "$out/scratch/$c" && CELL=$c MAG=$mag OUT=$out magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$repo/flow/magic/cell_views.tcl" </dev/null >magic.log 2>&1 )
    lay="$out/ext/$c.lvs.spice"
    [ -s "$lay" ] || { echo "[$n/$total] $c: FAIL extraction wrote nothing (see $out/scratch/$c/magic.log)"; fail=1; continue; }
  fi
  if [ "$(devices "$ref")" -eq 0 ]; then
    if [ "$(devices "$lay")" -eq 0 ] && [ "$(ports "$lay")" = "$(ports "$ref")" ]; then
      echo "[$n/$total] $c: match (no devices; ports $(ports "$ref"))"
    else
      echo "[$n/$total] $c: FAIL no-device cell: layout ports '$(ports "$lay")' devices $(devices "$lay"), schematic ports '$(ports "$ref")'"; fail=1
    fi
    continue
  fi
  netgen -batch lvs "$lay $c" "$ref $c" "$setup" "$out/$c.lvs.out" >"$out/$c.netgen.log" 2>&1
  if grep -q "Final result: Circuits match uniquely." "$out/$c.lvs.out" && ! grep -q "Property errors were found" "$out/$c.lvs.out"; then
    echo "[$n/$total] $c: match uniquely"
  else
    echo "[$n/$total] $c: FAIL $(grep -E 'Final result|Property errors' "$out/$c.lvs.out" | tr '\n' ' ') (see $out/$c.lvs.out)"; fail=1
  fi
done
[ $fail -eq 0 ] && echo "lvs_cells: all $total cells match" || echo "lvs_cells: LVS failures"
exit $fail
