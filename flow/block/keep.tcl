# Sourced before floorplanning (PRE_FLOORPLAN_TCL): the row cells named in KEEP_CELLS
# are kept as instantiated, so the resizer neither removes, resizes nor swaps them, and
# the routed block holds every one. flow/block and flow/block_kit both source this file.
if { ![info exists ::env(KEEP_CELLS)] || [llength $::env(KEEP_CELLS)] == 0 } {
  error "keep.tcl: KEEP_CELLS is not set"
}
set kept_cells {}
foreach master $::env(KEEP_CELLS) {
  set cells [get_cells -quiet -hierarchical -filter "ref_name == $master"]
  if { [llength $cells] == 0 } {
    error "keep.tcl: the block holds no $master"
  }
  lappend kept_cells {*}$cells
}

# global_connect skips dont_touch instances, so the supply pins are joined to the
# platform's supply nets (those of platforms/sky130hd/pdn.tcl) first.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
foreach cell $kept_cells {
  set inst [sta::sta_to_db_inst $cell]
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL" } {
      error "[$inst getName]/[[$iterm getMTerm] getName] is on no supply net"
    }
  }
}

set_dont_touch $kept_cells
puts "keep.tcl: kept [llength $kept_cells] cells"
