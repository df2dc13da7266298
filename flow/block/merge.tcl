# Merge the routed DEF with the library's layouts into one GDS.
# Environment: TECH_LEF, DEF, TOP, CELLDIRS (space-separated folders holding <cell>.mag), GDS_OUT.
foreach v {TECH_LEF DEF TOP CELLDIRS GDS_OUT} {
  if {![info exists env($v)]} { puts stderr "merge.tcl: environment variable $v is not set"; exit 1 }
}
foreach f [list $env(TECH_LEF) $env(DEF)] {
  if {![file readable $f]} { puts stderr "merge.tcl: $f: cannot read"; exit 1 }
}
# Cell layouts come from the .mag files (found on the search path), not from LEF abstracts.
foreach d $env(CELLDIRS) { addpath $d }
# Tech LEF only: the via definitions the router used.
lef read $env(TECH_LEF)
def read $env(DEF)
load $env(TOP)
select top cell
# Every instance must have come from a .mag file (Magic silently makes an empty cell otherwise).
foreach c [cellname list children $env(TOP)] {
  set found 0
  foreach d $env(CELLDIRS) { if {[file exists $d/$c.mag]} { set found 1 } }
  if {!$found} { puts stderr "merge.tcl: $env(DEF): cell $c has no .mag in CELLDIRS"; exit 1 }
}
load $env(TOP)
gds write $env(GDS_OUT).tmp
file rename -force $env(GDS_OUT).tmp $env(GDS_OUT)
puts "merge.tcl: wrote $env(GDS_OUT)"
quit -noprompt
