# Time the routed block at every corner: each corner is an OpenSTA scene with its own Liberty
# and the parasitics OpenRCX extracts with the corner's RC rules. One mode: the SDC written
# from the spec (flow/block/sdc.py), the timing derates included.
# Environment: ODB (the routed block), SDC, OUT (output folder), CORNERS (one NAME|LIBERTY|RULES
# word a corner: the Liberty file and the kit's OpenRCX rules it is timed with).
# Writes $OUT/sta/<corner>.spef and <corner>.rpt (paths), $OUT/used.sdc (OpenSTA's write_sdc)
# and, last, $OUT/used.json: what OpenROAD reports it used (the SDC read back, the units, the
# ports, per scene the Liberty, the PVT its delay calculation uses, the RC rules OpenRCX read,
# the parasitics' annotation) and per scene the worst slacks and design-rule violations.
proc env_or_die {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: environment variable $name is not set"; exit 1
  }
  return $::env($name)
}
foreach v {ODB SDC OUT CORNERS} { set $v [env_or_die $v] }
set corners {}
foreach w $CORNERS {
  set f [split $w |]
  if {[llength $f] != 3} { puts stderr "sta.tcl: CORNERS: '$w' is not NAME|LIBERTY|RULES"; exit 1 }
  lappend corners $f
}
foreach f [concat [list $ODB $SDC] [lmap c $corners {lindex $c 1}] [lmap c $corners {lindex $c 2}]] {
  if {![file readable $f]} { puts stderr "sta.tcl: $f: cannot read"; exit 1 }
}
file mkdir $OUT/sta

proc json_str {s} { return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\"" }
proc json_list {l} { return "\[[join [lmap s $l {json_str $s}] {, }]\]" }
# A report command's text (OpenSTA's report stream).
proc report_text {args} {
  sta::redirect_string_begin
  uplevel 1 $args
  return [sta::redirect_string_end]
}

read_db $ODB
foreach c $corners { read_liberty [lindex $c 1] }
read_sdc $SDC

# Parasitics per corner: OpenRCX with the corner's rules, written as SPEF and read back under the
# corner's name. The rules file is taken from OpenRCX's own log line, not from CORNERS.
array set rules_read {}
foreach c $corners {
  lassign $c name lib rules
  utl::teeStringBegin
  extract_parasitics -ext_model_file $rules
  set log [utl::teeStringEnd]
  if {![regexp {RCX-0435\] Reading extraction model file (\S+)} $log -> rules_read($name)]} {
    puts stderr "sta.tcl: $name: OpenRCX did not report the rules file it read"; exit 1
  }
  write_spef $OUT/sta/$name.spef
  read_spef -name $name $OUT/sta/$name.spef
  define_scene $name -liberty $lib -spef $name
}
set scenes [get_scenes *]
if {[lsort $scenes] ne [lsort [lmap c $corners {lindex $c 0}]]} {
  puts stderr "sta.tcl: scenes are '$scenes', not the corners given"; exit 1
}

# The SDC as OpenSTA holds it, and the units its values are in.
write_sdc -no_timestamp -digits 6 $OUT/used.sdc
set fh [open $OUT/used.sdc]; set sdc_lines [split [string trim [read $fh]] \n]; close $fh
set units {}
foreach ln [split [report_text report_units] \n] {
  if {[llength $ln] == 2} { lappend units "[json_str [lindex $ln 0]]: [json_str [lindex $ln 1]]" }
}

# The PVT a scene's delay calculation uses, from report_dcalc on the first arc of the block.
proc scene_pvt {scene} {
  foreach inst [get_cells *] {
    set in [get_pins -quiet -of_objects $inst -filter "direction == input"]
    set out [get_pins -quiet -of_objects $inst -filter "direction == output"]
    if {$in eq "" || $out eq ""} continue
    set r [report_text report_dcalc -from [lindex $in 0] -to [lindex $out 0] -scene $scene -max]
    if {[regexp {P = (\S+) V = (\S+) T = (\S+)} $r -> p v t]} { return [list $p $v $t] }
  }
  puts stderr "sta.tcl: $scene: report_dcalc gives no P/V/T on any cell arc"; exit 1
}
proc violations {scene kind} {
  set r [report_text report_check_types -scenes $scene -$kind -violators -max_count 1000000]
  return [regexp -all {\(VIOLATED\)} $r]
}

set scene_json {}
foreach c $corners {
  lassign $c name lib rules
  set sc [sta::find_scene $name]
  lassign [scene_pvt $name] p v t
  set ann [report_text report_parasitic_annotation -name $name]
  if {![regexp {Found (\d+) unannotated drivers} $ann -> unann] ||
      ![regexp {Found (\d+) partially unannotated drivers} $ann -> partial]} {
    puts stderr "sta.tcl: $name: report_parasitic_annotation gave no counts"; exit 1
  }
  set wire_cap 0.0
  foreach n [get_nets *] { set wire_cap [expr {$wire_cap + [$n wire_capacitance $sc max]}] }
  set fh [open $OUT/sta/$name.rpt w]
  puts $fh [report_text report_checks -scenes $name -path_delay max -fields {slew cap} -digits 4]
  puts $fh [report_text report_checks -scenes $name -path_delay min -fields {slew cap} -digits 4]
  puts $fh [report_text report_check_types -scenes $name -max_slew -max_capacitance -max_fanout -verbose]
  close $fh
  lappend scene_json "    [json_str $name]: {
      \"liberty\": [json_str [file normalize $lib]],
      \"pvt\": {\"process\": [json_str $p], \"voltage\": [json_str $v], \"temperature\": [json_str $t]},
      \"rc_rules\": [json_str $rules_read($name)],
      \"spef\": [json_str [file normalize $OUT/sta/$name.spef]],
      \"unannotated_drivers\": $unann,
      \"partially_unannotated_drivers\": $partial,
      \"wire_capacitance_f\": $wire_cap,
      \"setup_worst_slack_s\": [sta::worst_slack_scene $sc max],
      \"hold_worst_slack_s\": [sta::worst_slack_scene $sc min],
      \"max_slew_violations\": [violations $name max_slew],
      \"max_capacitance_violations\": [violations $name max_capacitance],
      \"max_fanout_violations\": [violations $name max_fanout]
    }"
}

set fh [open $OUT/used.json.tmp w]
puts $fh "{
  \"sdc_read\": [json_str [file normalize $SDC]],
  \"sdc_written\": [json_str [file normalize $OUT/used.sdc]],
  \"sdc\": [json_list $sdc_lines],
  \"units\": {[join $units {, }]},
  \"inputs\": [json_list [lmap p [all_inputs] {get_full_name $p}]],
  \"outputs\": [json_list [lmap p [all_outputs] {get_full_name $p}]],
  \"scenes\": {
[join $scene_json ",\n"]
  }
}"
close $fh
file rename -force $OUT/used.json.tmp $OUT/used.json
puts "sta.tcl: wrote $OUT/used.json"
