# Place and route the test block on the library's own SITE.
# Environment: TECH_LEF, LIB_LEF, VERILOG, TOP, OUT (output folder), TAP_MAX (max tap pitch
# in um, from `shgen template`), ROWS, SITES (sites per row), SUPPLIES (PIN=NET pairs: the
# implicit cell pins and the net each joins; the same list makes the LVS reference).
# Writes $OUT/$TOP.def, $OUT/$TOP.pnr.v, $OUT/or_metrics.txt (one "key value" a line).
proc env_or_die {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "block.tcl: environment variable $name is not set"; exit 1
  }
  return $::env($name)
}
foreach v {TECH_LEF LIB_LEF VERILOG TOP OUT TAP_MAX ROWS SITES SUPPLIES} { set $v [env_or_die $v] }
foreach f [list $TECH_LEF $LIB_LEF $VERILOG] {
  if {![file readable $f]} { puts stderr "block.tcl: $f: cannot read"; exit 1 }
}
set t0 [clock milliseconds]
set metrics {}
proc step {name} {
  global t0 metrics
  set now [clock milliseconds]
  lappend metrics "time_$name [format %.2f [expr {($now - $t0) / 1000.0}]]"
  puts "block.tcl: $name done ([format %.1f [expr {($now - $t0) / 1000.0}]] s)"
  set t0 $now
}

if {[info exists ::env(JOBS)]} { set_thread_count $::env(JOBS) }
read_lef $TECH_LEF
read_lef $LIB_LEF
read_verilog $VERILOG
link_design $TOP
set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$block getDefUnits]

# The SITE and the physical cells, found by LEF class rather than by name.
set site ""; set tap ""; set fills {}
foreach lib [$db getLibs] {
  foreach s [$lib getSites] { if {[$s getClass] eq "CORE"} { set site $s } }
  foreach m [$lib getMasters] {
    switch [$m getType] {
      CORE_WELLTAP { set tap $m }
      CORE_SPACER  { lappend fills $m }
    }
  }
}
if {$site eq "" || $tap eq "" || [llength $fills] == 0} {
  puts stderr "block.tcl: $LIB_LEF: needs a CORE SITE, a CORE WELLTAP macro and CORE SPACER macros"; exit 1
}
set site_w [expr {[$site getWidth] / double($dbu)}]
set row_h  [expr {[$site getHeight] / double($dbu)}]
# Fillers largest first.
set fills [lsort -command {apply {{a b} {expr {[$b getWidth] - [$a getWidth]}}}} $fills]
set fill_names [lmap m $fills {$m getName}]

# Power intent from SUPPLIES; a net is a ground if the pins joining it are USE GROUND.
foreach pair $SUPPLIES {
  lassign [split $pair =] pin net
  set kind -power
  foreach lib [$db getLibs] { foreach m [$lib getMasters] { foreach mt [$m getMTerms] {
    if {[$mt getName] eq $pin && [$mt getSigType] eq "GROUND"} { set kind -ground }
  } } }
  if {$pin eq $net} {
    add_global_connection -net $net -pin_pattern "^$pin\$" $kind
  } else {
    add_global_connection -net $net -pin_pattern "^$pin\$"
  }
}
global_connect
step read

# Floorplan: margins of whole sites / rows around the core; rows alternate R0 / MX.
set core_w [expr {$SITES * $site_w}]
set core_h [expr {$ROWS * $row_h}]
set mx [expr {10 * $site_w}]
set my $row_h
initialize_floorplan -site [$site getName] \
  -die_area [list 0 0 [expr {$core_w + 2 * $mx}] [expr {$core_h + 2 * $my}]] \
  -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]]
# Tracks: li1 verticals on the site grid (pins are centred on multiples of the site width),
# met1 horizontals on the template tracks (offset 0.17, pitch 0.34 from the row bottom).
make_tracks li1  -x_offset 0 -x_pitch $site_w -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0 -x_pitch $site_w -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
step floorplan

# Taps. TAP_MAX is the tap pitch (origin to origin) the latch-up rules allow, so a tap reaches
# (TAP_MAX - tap width) / 2 to either side. Without end caps, tapcell puts the first tap
# `distance` (odd inner rows: 2 * distance) from the row start and spaces taps 2 * distance
# apart in inner rows (checkerboard), so 2 * distance must fit in one reach.
set tap_w [expr {[$tap getWidth] / double($dbu)}]
set reach [expr {($TAP_MAX - $tap_w) / 2.0}]
set dist [expr {floor($reach / 2.0 / $site_w) * $site_w}]
tapcell -distance $dist -tapcell_master [$tap getName]
global_connect
# Verify the result rather than trust the checkerboard arithmetic.
set reach_dbu [expr {$reach * $dbu}]
foreach row [$block getRows] {
  set rb [$row getBBox]
  set ry [$rb yMin]
  set xs {}
  foreach inst [$block getInsts] {
    if {[$inst getMaster] ne $tap} continue
    set b [$inst getBBox]
    if {[$b yMin] == $ry} { lappend xs [list [$b xMin] [$b xMax]] }
  }
  set xs [lsort -integer -index 0 $xs]
  if {[llength $xs] == 0} { puts stderr "block.tcl: row [$row getName] has no tap cell"; exit 1 }
  set prev_end [$rb xMin]
  set limit $reach_dbu
  foreach x $xs {
    if {[lindex $x 0] - $prev_end > $limit} {
      puts stderr "block.tcl: row [$row getName]: tap at [expr {[lindex $x 0] / double($dbu)}] um leaves [expr {([lindex $x 0] - $prev_end) / double($dbu)}] um without a tap (limit [expr {$limit / double($dbu)}])"; exit 1
    }
    set prev_end [lindex $x 1]
    set limit [expr {2 * $reach_dbu}]
  }
  if {[$rb xMax] - $prev_end > $reach_dbu} {
    puts stderr "block.tcl: row [$row getName]: last tap [expr {([$rb xMax] - $prev_end) / double($dbu)}] um from the row end (limit $reach)"; exit 1
  }
  lappend metrics "taps_[$row getName] [llength $xs]"
}
step tapcell

# Power grid: met1 followpins on the cell rails, met2 straps joining them across rows.
set_voltage_domain -name CORE -power VPWR -ground VGND
# (VPWR/VGND/VBP are the library's fixed rail and track names, see the template.)
define_pdn_grid -name grid -voltage_domains CORE -pins met2
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
set strap_pitch [expr {floor($core_w / 2.0 / $site_w) * $site_w}]
add_pdn_stripe -grid grid -layer met2 -width 0.8 -pitch $strap_pitch \
  -offset [expr {2 * $site_w}] -spacing [expr {4 * $site_w}]
add_pdn_connect -grid grid -layers {met1 met2}
pdngen

# VBP: every row's met1 bias track joined by one met2 strap, which is the VBP pin at the
# bottom die edge. The track sits at 3.570 um in R0 rows and mirrors in MX rows.
set vbp [$block findNet VBP]
$vbp setSpecial
$vbp setSigType POWER
set l_met2 [$tech findLayer met2]
set via12 [$tech findVia M1M2_PR]
# Track centre from the tap cell's VBP pin (every cell carries the same track).
set vbp_y ""
foreach mt [$tap getMTerms] {
  if {[$mt getName] ne "VBP"} continue
  foreach mp [$mt getMPins] { foreach g [$mp getGeometry] {
    set vbp_y [expr {([$g yMin] + [$g yMax]) / 2}]
  } }
}
if {$vbp_y eq ""} { puts stderr "block.tcl: $LIB_LEF: tap cell has no VBP pin"; exit 1 }
set vbp_x [expr {round(($mx + $core_w - 2 * $site_w) * $dbu)}]
set sw [odb::dbSWire_create $vbp ROUTED]
set ytop 0
foreach row [$block getRows] {
  set rb [$row getBBox]
  if {[$row getOrient] eq "MX"} {
    set y [expr {[$rb yMax] - $vbp_y}]
  } else {
    set y [expr {[$rb yMin] + $vbp_y}]
  }
  odb::dbSBox_create $sw $via12 $vbp_x $y STRIPE
  if {$y > $ytop} { set ytop $y }
}
set hw [expr {round(0.16 * $dbu)}]
odb::dbSBox_create $sw $l_met2 [expr {$vbp_x - $hw}] 0 [expr {$vbp_x + $hw}] [expr {$ytop + $hw}] STRIPE
set bt [odb::dbBTerm_create $vbp VBP]
$bt setIoType INPUT
$bt setSigType POWER
set bp [odb::dbBPin_create $bt]
odb::dbBox_create $bp $l_met2 [expr {$vbp_x - $hw}] 0 [expr {$vbp_x + $hw}] [expr {2 * $hw}]
$bp setPlacementStatus FIRM
step pdn

# Signal pins keep clear of the VBP pin at the bottom edge.
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 \
  -exclude bottom:[expr {$vbp_x / double($dbu) - 2}]-[expr {$vbp_x / double($dbu) + 2}]
global_placement -density 0.6
step global_placement
detailed_placement
filler_placement $fill_names
global_connect
check_placement
step detailed_placement

set_routing_layers -signal met1-met3
global_route
step global_route
detailed_route -verbose 1 \
  -output_drc $OUT/route_drc.rpt
step detailed_route
write_db $OUT/$TOP.odb

# Figures for the report.
set n_drv [detailed_route_num_drvs]
lappend metrics "route_drvs $n_drv"
# Wirelength: report.py reads the router's own "Total wire length" line from the log.
set cell_area 0
array set count {}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set a [expr {[$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
  incr count([$m getName])
  if {[$m getType] ne "CORE_SPACER"} { set cell_area [expr {$cell_area + $a}] }
}
foreach name [lsort [array names count]] { lappend metrics "cells_$name $count($name)" }
lappend metrics "rows [llength [$block getRows]]"
lappend metrics "sites_per_row $SITES"
lappend metrics "core_area_um2 [format %.3f [expr {$core_w * $core_h}]]"
lappend metrics "utilization_pct [format %.2f [expr {100.0 * $cell_area / ($core_w * $core_h)}]]"
if {$n_drv != 0} { puts stderr "block.tcl: detailed routing left $n_drv violations (see $OUT/route_drc.rpt)"; exit 1 }

write_def $OUT/$TOP.def.tmp
file rename -force $OUT/$TOP.def.tmp $OUT/$TOP.def
write_verilog $OUT/$TOP.pnr.v.tmp
file rename -force $OUT/$TOP.pnr.v.tmp $OUT/$TOP.pnr.v
set fh [open $OUT/or_metrics.txt.tmp w]
puts $fh [join $metrics \n]
close $fh
file rename -force $OUT/or_metrics.txt.tmp $OUT/or_metrics.txt
step write
