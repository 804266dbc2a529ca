# Figures of the routed block, read from its final database by `make block`.
# Writes one `name = value` line a figure to the file in $::env(FIGURES).
# Slack is timed at tt_025C_1v80 and ss_100C_1v60, each with the kit's and our
# Liberty of that corner and the flow's extracted parasitics (6_final.spef).

foreach name {PESTO_ROOT PDK_ROOT RESULTS FIGURES} {
  if { ![info exists ::env($name)] } {
    error "figures.tcl: $name is not set"
  }
}
set results $::env(RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {tt_025C_1v80 ss_100C_1v60}

read_db $results/6_final.odb
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $kit_lib/sky130_fd_sc_hd__$corner.lib
  read_liberty -corner $corner $::env(PESTO_ROOT)/views/lib/pesto__$corner.lib
  read_spef -corner $corner $results/6_final.spef
}
read_sdc $results/6_final.sdc

set out [open $::env(FIGURES) w]
proc figure { name value } {
  puts $::out "$name = $value"
}

# Cells by master, and the areas
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set counts [dict create]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if { ![$master isFiller] } {
    set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu) }]
  }
}
foreach name [lsort [dict keys $counts]] {
  figure "cells.$name" [dict get $counts $name]
}
figure instances [llength [$block getInsts]]
set core [$block getCoreArea]
set core_area [expr { [$core dx] * [$core dy] / double($dbu * $dbu) }]
figure core_area_um2 [format %.1f $core_area]
figure cell_area_um2 [format %.1f $cell_area]
figure utilisation_pct [format %.1f [expr { 100.0 * $cell_area / $core_area }]]

# Signal wiring: vias counted on each routed net, length from the router's summary
set vias 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set wire [$net getWire]
  if { $wire == "NULL" } {
    continue
  }
  set decoder [odb::dbWireDecoder]
  $decoder begin $wire
  # Op codes of dbWireDecoder: 6 is a via, 7 a technology via, 12 the end
  while { [set op [$decoder next]] != 12 } {
    if { $op == 6 || $op == 7 } {
      incr vias
    }
  }
}
figure signal_vias $vias
tee -quiet -variable summary { report_wire_length -summary -detailed_route }
set length 0.0
set lines 0
foreach line [split $summary "\n"] {
  if { [regexp {^(li1|met[1-5])\s+([0-9.]+)um} $line -> layer value] } {
    figure "wire_length_um.$layer" $value
    set length [expr { $length + $value }]
    incr lines
  }
}
if { $lines == 0 } {
  error "figures.tcl: no layer in the wire length summary:\n$summary"
}
figure wire_length_um [format %.1f $length]

# Worst slack at each corner, over all paths and over the paths through our cells' outputs
set pesto_outputs [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ pesto_*"] -filter "direction == output"]
foreach corner $corners {
  set scene [sta::find_scene $corner]
  figure "setup_slack_ns.$corner" [format %.3f [expr { 1e9 * [sta::worst_slack_scene $scene max] }]]
  figure "hold_slack_ns.$corner" [format %.3f [expr { 1e9 * [sta::worst_slack_scene $scene min] }]]
  foreach check {max min} {
    tee -quiet -variable text [list report_checks -scenes $corner -path_delay $check -through $pesto_outputs -format end]
    if { ![regexp {\s([-0-9.]+) \((MET|VIOLATED)\)} $text -> slack] } {
      error "figures.tcl: no $check path through a pesto cell at $corner:\n$text"
    }
    figure "[dict get {max setup min hold} $check]_slack_ns.$corner.through_pesto" $slack
  }
}
close $out
