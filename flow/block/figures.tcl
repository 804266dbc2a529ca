# Figures of a routed block, read from its final database and its router's log by `make block`.
# Writes one `name = value` line a figure to the file in $::env(FIGURES).
# Slack is timed at tt_025C_1v80 and ss_100C_1v60, each with the kit's and our
# Liberty of that corner and the flow's extracted parasitics (6_final.spef).

source [file join [file dirname [info script]] router_log.tcl]

foreach name {PESTO_ROOT PDK_ROOT RESULTS LOGS FIGURES} {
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

# The row cells that keep.tcl kept as instantiated (ours, or the kit's in their place)
set kept_insts {}
foreach inst [$block getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept_insts $inst
  }
}
if { [llength $kept_insts] == 0 } {
  error "figures.tcl: no instance is dont_touch"
}
figure kept_cells [llength $kept_insts]

# Signal wiring: vias and path length counted on each routed net, total length from the router's summary
set vias 0
set net_length [dict create]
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
  set length 0
  set last {}
  # Op codes of dbWireDecoder: 0 to 3 start a path, 4 and 5 are points, 6 a via, 7 a technology via, 12 the end
  while { [set op [$decoder next]] != 12 } {
    if { $op == 6 || $op == 7 } {
      incr vias
    } elseif { $op <= 3 } {
      set last {}
    } elseif { $op == 4 || $op == 5 } {
      set point [lrange [$decoder getPoint] 0 1]
      if { $last ne {} } {
        incr length [expr { abs([lindex $point 0] - [lindex $last 0]) + abs([lindex $point 1] - [lindex $last 1]) }]
      }
      set last $point
    }
  }
  dict set net_length [$net getName] [expr { $length / double($dbu) }]
}
figure signal_vias $vias

# Wire on the nets that reach each pin of the kept cells, beside the half-perimeter of those
# nets' pin centres. Where a pin's nets route far beyond their half-perimeter, the router went
# around the cells to reach it. A net that reaches two such pins counts under both.
set pin_nets [dict create]
foreach inst $kept_insts {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net ne "NULL" && [$net getSigType] ni {POWER GROUND} } {
      dict set pin_nets [[$iterm getMTerm] getName] [$net getName] $net
    }
  }
}
foreach pin [lsort [dict keys $pin_nets]] {
  set pin_wire 0.0
  set half_perimeter 0.0
  dict for {name net} [dict get $pin_nets $pin] {
    set pin_wire [expr { $pin_wire + [dict get $net_length $name] }]
    set xs {}
    set ys {}
    foreach iterm [$net getITerms] {
      lassign [$iterm getAvgXY] found x y
      if { $found } {
        lappend xs $x
        lappend ys $y
      }
    }
    foreach bterm [$net getBTerms] {
      set box [$bterm getBBox]
      lappend xs [expr { ([$box xMin] + [$box xMax]) / 2 }]
      lappend ys [expr { ([$box yMin] + [$box yMax]) / 2 }]
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    set spread [expr { [lindex $xs end] - [lindex $xs 0] + [lindex $ys end] - [lindex $ys 0] }]
    set half_perimeter [expr { $half_perimeter + $spread / double($dbu) }]
  }
  figure "kept_pin_wire_um.$pin" [format %.1f $pin_wire]
  figure "kept_pin_half_perimeter_um.$pin" [format %.1f $half_perimeter]
}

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

# Detailed routing's iterations and violations
set log [open $::env(LOGS)/5_2_route.log]
set router [router_iterations [read $log]]
close $log
foreach name {passes iterations first_violations final_violations} {
  figure "detailed_route.$name" [dict get $router $name]
}

# Worst slack at each corner, over all paths and over the paths through the kept cells' outputs
set kept [lmap inst $kept_insts { sta::find_instance [$inst getName] }]
set kept_outputs [get_pins -of_objects $kept -filter "direction == output"]
foreach corner $corners {
  set scene [sta::find_scene $corner]
  figure "setup_slack_ns.$corner" [format %.3f [expr { 1e9 * [sta::worst_slack_scene $scene max] }]]
  figure "hold_slack_ns.$corner" [format %.3f [expr { 1e9 * [sta::worst_slack_scene $scene min] }]]
  foreach check {max min} {
    tee -quiet -variable text [list report_checks -scenes $corner -path_delay $check -through $kept_outputs -format end]
    if { ![regexp {\s([-0-9.]+) \((MET|VIOLATED)\)} $text -> slack] } {
      error "figures.tcl: no $check path through a kept cell at $corner:\n$text"
    }
    figure "[dict get {max setup min hold} $check]_slack_ns.$corner.through_kept" $slack
  }
}
close $out
