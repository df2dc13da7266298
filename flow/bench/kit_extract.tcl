# Extracts a kit cell's layout (.mag read in place from the PDK, never copied) with
# parasitic C, the same recipe as our cells (flow/magic/cell_views.tcl), so the bench can
# compare like with like: the kit's SPICE netlist is pre-layout, its Liberty post-layout.
# Env: CELL (kit cell name), MAGDIR (kit mag folder), OUT (netlist to write). Run from a
# scratch cwd (extract writes <cell>.ext there).
set cell $env(CELL)
addpath $env(MAGDIR)
if {![file exists $env(MAGDIR)/$cell.mag]} {
    puts stderr "kit_extract: $env(MAGDIR)/$cell.mag: not found"
    quit -noprompt
}
load $cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $env(OUT)
quit -noprompt
