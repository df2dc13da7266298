# Magic full-style DRC of a GDS file. Environment: GDS, TOP, OUT (report: "total N", then
# one "count : rule" line per rule, then the error boxes in um).
foreach v {GDS TOP OUT} {
  if {![info exists env($v)]} { puts stderr "drc_magic.tcl: environment variable $v is not set"; exit 1 }
}
if {![file readable $env(GDS)]} { puts stderr "drc_magic.tcl: $env(GDS): cannot read"; exit 1 }
gds read $env(GDS)
if {[cellname list exists $env(TOP)] eq "0"} { puts stderr "drc_magic.tcl: $env(GDS): no cell $env(TOP)"; exit 1 }
load $env(TOP)
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set total [drc list count total]
set s [cif scale out]
set fh [open $env(OUT).tmp w]
puts $fh "total $total"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] : $why" }
foreach {why boxes} [drc listall why] {
  foreach b $boxes {
    puts $fh "box [join [lmap v $b {format %.3f [expr {$v * $s}]}] { }] : $why"
  }
}
close $fh
file rename -force $env(OUT).tmp $env(OUT)
puts "drc_magic.tcl: $env(TOP): $total errors"
quit -noprompt
