# Extract a GDS for LVS (hierarchical, one subckt per cell). Environment: GDS, TOP, OUT.
foreach v {GDS TOP OUT} {
  if {![info exists env($v)]} { puts stderr "extract.tcl: environment variable $v is not set"; exit 1 }
}
if {![file readable $env(GDS)]} { puts stderr "extract.tcl: $env(GDS): cannot read"; exit 1 }
gds read $env(GDS)
if {[cellname list exists $env(TOP)] eq "0"} { puts stderr "extract.tcl: $env(GDS): no cell $env(TOP)"; exit 1 }
load $env(TOP)
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $env(OUT).tmp
file rename -force $env(OUT).tmp $env(OUT)
puts "extract.tcl: wrote $env(OUT)"
quit -noprompt
