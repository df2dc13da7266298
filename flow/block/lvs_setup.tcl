# Netgen setup for the block: the kit's sky130A setup, then our physical-only cells (subckts
# of the library CDL with no devices: taps, fillers) ignored like the kit's own tap/fill cells.
# Environment: PDK_ROOT, PDK, LIB_CDL.
source $::env(PDK_ROOT)/$::env(PDK)/libs.tech/netgen/$::env(PDK)_setup.tcl
set fh [open $::env(LIB_CDL)]
set cur ""
array unset sh_ndev; array set sh_ndev {}
foreach line [split [read $fh] \n] {
  if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cur $name; set sh_ndev($cur) 0 }
  if {[regexp -nocase {^\.ends} $line]} { set cur "" }
  if {$cur ne "" && [regexp -nocase {^[xmrcdq]} $line]} { incr sh_ndev($cur) }
}
close $fh
foreach c [array names sh_ndev] {
  if {$sh_ndev($c) > 0} continue
  foreach side {1 2} {
    if {[lsearch [cells list -all -circuit$side] $c] >= 0} { ignore class "-circuit$side $c" }
  }
}
