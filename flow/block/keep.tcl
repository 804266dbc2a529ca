# Sourced before floorplanning (PRE_FLOORPLAN_TCL): our cells are kept as drawn,
# so the resizer neither removes, resizes nor swaps them, and the routed block
# holds every row cell.
set pesto_cells [get_cells -hierarchical -filter "ref_name =~ pesto_*"]
if { [llength $pesto_cells] == 0 } {
  error "pesto_block holds no pesto cell"
}

# global_connect skips dont_touch instances, so the supply pins are joined to the
# platform's supply nets (those of platforms/sky130hd/pdn.tcl) first.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
foreach cell $pesto_cells {
  set inst [sta::sta_to_db_inst $cell]
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL" } {
      error "[$inst getName]/[[$iterm getMTerm] getName] is on no supply net"
    }
  }
}

set_dont_touch $pesto_cells
puts "pesto: kept [llength $pesto_cells] cells"
