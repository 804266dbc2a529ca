# Markdown table of routed blocks' figures, one row a run:
# tclsh block_table.tcl [-medians] DESIGN CORE_UTILIZATION FIGURES ...

# One `name = value` line a figure, as figures.tcl and route_block write them
proc read_figures { path } {
  set file [open $path]
  set text [read $file]
  close $file
  set figures [dict create]
  set number 0
  foreach line [split $text "\n"] {
    incr number
    if { [string trim $line] eq "" } {
      continue
    }
    if { ![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] || ![string is double -strict $value]
         || [string match -nocase *inf* $value] || [string match -nocase *nan* $value] } {
      error "$path, line $number: not a figure: $line"
    }
    if { [dict exists $figures $name] } {
      error "$path, line $number: $name given twice"
    }
    dict set figures $name $value
  }
  return $figures
}

proc median { values } {
  set count [llength $values]
  if { $count == 0 } {
    error "median of no value"
  }
  set sorted [lsort -real $values]
  set middle [expr { $count / 2 }]
  if { $count % 2 } {
    return [lindex $sorted $middle]
  }
  return [expr { ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0 }]
}

# Column heading, figure, format
set columns {
  {"Block" design %s}
  {"CORE_UTILIZATION" setting %s}
  {"Core area (um2)" core_area_um2 %.1f}
  {"Utilisation (%)" utilisation_pct %.1f}
  {"Signal wire (um)" wire_length_um %.1f}
  {"met1 (um)" wire_length_um.met1 %.1f}
  {"S nets' wire (um)" kept_pin_wire_um.S %.1f}
  {"S nets' half-perimeter (um)" kept_pin_half_perimeter_um.S %.1f}
  {"Signal vias" signal_vias %.0f}
  {"First-iteration violations" detailed_route.first_violations %.0f}
  {"Iterations" detailed_route.iterations %.0f}
  {"Final violations" detailed_route.final_violations %.0f}
  {"tt setup slack (ns)" setup_slack_ns.tt_025C_1v80 %.3f}
  {"Flow time (s)" flow_time_s %.0f}
}

proc row { cells } {
  return "| [join $cells { | }] |"
}

proc table { arguments } {
  set medians 0
  if { [lindex $arguments 0] eq "-medians" } {
    set medians 1
    set arguments [lrange $arguments 1 end]
  }
  if { [llength $arguments] == 0 || [llength $arguments] % 3 } {
    error "usage: block_table.tcl \[-medians\] DESIGN CORE_UTILIZATION FIGURES ..."
  }

  # Runs
  set lines [list [row [lmap column $::columns { lindex $column 0 }]]]
  lappend lines [row [lmap column $::columns { string cat --- }]]
  set lengths [dict create]
  foreach {design setting path} $arguments {
    set figures [read_figures $path]
    dict set figures design $design
    dict set figures setting $setting
    set cells {}
    foreach column $::columns {
      lassign $column heading name format
      if { ![dict exists $figures $name] } {
        error "$path has no $name"
      }
      lappend cells [format $format [dict get $figures $name]]
    }
    lappend lines [row $cells]
    dict lappend lengths $design [dict get $figures wire_length_um]
  }

  # Median wire length of each block over its runs
  if { $medians } {
    lappend lines "" [row {Block Runs "Median signal wire (um)"}] [row {--- --- ---}]
    dict for {design values} $lengths {
      lappend lines [row [list $design [llength $values] [format %.1f [median $values]]]]
    }
  }
  return [join $lines "\n"]
}

if { [info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] } {
  if { [catch { puts [table $argv] } message] } {
    puts stderr "block_table.tcl: $message"
    exit 1
  }
}
