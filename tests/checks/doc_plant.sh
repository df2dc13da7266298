#!/usr/bin/env bash
# Planted faults for the doc area, built in build/planted/doc (committed files untouched).
# usage: doc_plant.sh size   copy of cells/*/README.md with inv_1's width changed
#        doc_plant.sh vt     a cell using an LVT device and no vt_justification.md
set -euo pipefail
repo=${REPO:-$(pwd)}; cd "$repo"
out=build/planted/doc/$1; rm -rf "$out"; mkdir -p "$out"
case $1 in
  size)
    for d in cells/*/; do c=$(basename "$d"); mkdir -p "$out/$c"; cp "$d/README.md" "$out/$c/"; done
    f=$out/sky130_sh_sc_12t__inv_1/README.md
    sed -i -E '0,/^Size: [0-9.]+ x/s//Size: 1.840 x/' "$f"
    grep -q '^Size: 1.840 x' "$f" || { echo "doc_plant: could not plant the size fault in $f"; exit 2; } ;;
  vt)
    c=sky130_sh_sc_12t__inv_1; mkdir -p "$out/$c"
    sed 's/sky130_fd_pr__nfet_01v8/sky130_fd_pr__nfet_01v8_lvt/' cells/$c/$c.spice > "$out/$c/$c.spice"
    cp cells/$c/$c.func "$out/$c/"
    grep -q nfet_01v8_lvt "$out/$c/$c.spice" || { echo "doc_plant: could not plant the LVT device"; exit 2; } ;;
  *) echo "doc_plant: unknown fault $1"; exit 2 ;;
esac
