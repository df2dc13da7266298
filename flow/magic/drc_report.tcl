# Magic full-style DRC of each layout in $env(TOPS) (paths of .mag files),
# with the cells they use found in the folders of $env(CELLPATH);
# prints one line "DRCCOUNT <name> <count>" then "  <count> <rule text>" per rule,
# and writes <dir>/<name>.gds next to each for the KLayout deck.
foreach d $env(CELLPATH) { addpath $d }
foreach path $env(TOPS) {
    set name [file rootname [file tail $path]]
    addpath [file dirname $path]
    load $path
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    puts "DRCCOUNT $name $n"
    # Listing takes a second on a large layout even with nothing to list.
    if {$n != 0} {
        foreach {why boxes} [drc listall why] { puts "  [llength $boxes] $why" }
    }
    gds write [file rootname $path].gds
    # `drc check` rechecks the area under the box in every loaded cell: the next layout,
    # drawn at the same place, must not recheck this one.
    load __drc_report_empty__
    cellname delete $name
}
quit -noprompt
