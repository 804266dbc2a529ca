# Detailed routing's progress, read from the router's log (5_2_route.log)

# Returns a dict of passes, iterations, first_violations and final_violations. Each call of
# detailed_route is a pass whose iterations count up from the 0th, and a pass follows the first
# when the flow repairs antennas and routes again. The router names its later iterations by
# kind ("4th stubborn tiles iteration"), so only the ordinal is read. first_violations is the
# count after the first pass's 0th iteration, and final_violations the count after the last
# iteration of all.
proc router_iterations { text } {
  set passes 0
  set iterations 0
  set next_ordinal ""
  set open 0
  set counts {}
  set number 0
  foreach line [split $text "\n"] {
    incr number

    # A new pass
    if { [string match {\[INFO DRT-0194\]*} $line] } {
      if { $line ne {[INFO DRT-0194] Start detail routing.} } {
        error "router log, line $number: unreadable: $line"
      }
      if { $open } {
        error "router log, line $number: the iteration before has no violation count"
      }
      incr passes
      set next_ordinal 0
      continue
    }

    # An iteration of the pass
    if { [string match {\[INFO DRT-0195\]*} $line] } {
      if { ![regexp {^\[INFO DRT-0195\] Start ([0-9]+)(?:st|nd|rd|th) (?:[a-z]+ )+iteration\.$} $line -> ordinal] } {
        error "router log, line $number: unreadable: $line"
      }
      if { $next_ordinal eq "" } {
        error "router log, line $number: an iteration before any pass started"
      }
      if { $open } {
        error "router log, line $number: the iteration before has no violation count"
      }
      if { $ordinal != $next_ordinal } {
        error "router log, line $number: iteration $ordinal where $next_ordinal was due"
      }
      incr next_ordinal
      incr iterations
      set open 1
      continue
    }

    # Its violation count
    if { [string match {\[INFO DRT-0199\]*} $line] } {
      if { ![regexp {^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$} $line -> count] } {
        error "router log, line $number: unreadable: $line"
      }
      if { !$open } {
        error "router log, line $number: a violation count outside an iteration"
      }
      lappend counts [scan $count %d]
      set open 0
    }
  }

  if { $passes == 0 || $iterations == 0 } {
    error "router log: no detailed routing iteration"
  }
  if { $open } {
    error "router log: the last iteration has no violation count"
  }
  return [dict create passes $passes iterations $iterations \
    first_violations [lindex $counts 0] final_violations [lindex $counts end]]
}
