# Writes one cell's GDS and its extracted netlists (LVS, and with parasitic C).
# Env: CELL (name), MAG (path of its .mag), OUT (build folder). Run from a scratch cwd.
set cell $env(CELL)
set out $env(OUT)
addpath [file dirname $env(MAG)]
load $cell
gds write $out/gds/$cell.gds
extract do local
extract all
ext2spice lvs
ext2spice -o $out/ext/$cell.lvs.spice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $out/ext/$cell.pex.spice
quit -noprompt
