# =============================================================================
# corner_timing.tcl  Routed sequencer slack, windows and delays at one corner
# =============================================================================
# Environment: RESULTS (the flow's results folder), CORNER (a name), LIB
# (that corner's Liberty), SDC (the project's constraints), REPORT (a file),
# DERATE (fraction, early and late), FIGURES (all, or route for delays only).

foreach name {RESULTS CORNER LIB SDC REPORT DERATE FIGURES} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_timing: $name is not set"
    exit 1
  }
}
set corner  $::env(CORNER)
set derate  $::env(DERATE)
set figures $::env(FIGURES)

# -----------------------------------------------------------------------------
# Routed design, one corner loaded
# -----------------------------------------------------------------------------
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# derate on cells and nets, clock and data
if { $derate > 0 } {
  set_timing_derate -early [expr {1.0 - $derate}]
  set_timing_derate -late  [expr {1.0 + $derate}]
}

proc ns { seconds } {
  return [format "%.4f" [expr {$seconds * 1e9}]]
}

proc fail { message } {
  puts stderr "corner_timing: $message"
  exit 1
}

# -----------------------------------------------------------------------------
# Arrivals and path ends from the timer
# -----------------------------------------------------------------------------
# Latest or earliest arrival of an edge at a port, over every path there.
proc port_arrival { port edge min_max } {
  set best ""
  foreach vertex [sta::Pin_vertices [sta::get_port_pin [get_ports $port]]] {
    if { $vertex == "NULL" } {
      continue
    }
    set paths [$vertex path_iterator $edge $min_max]
    while { [$paths has_next] } {
      set arrival [[$paths next] arrival]
      if { $best == ""
           || ($min_max == "max" && $arrival > $best)
           || ($min_max == "min" && $arrival < $best) } {
        set best $arrival
      }
    }
    $paths finish
  }
  if { $best == "" } {
    fail "no $edge arrival at $port"
  }
  return $best
}

proc path_ends { args } {
  set ends [find_timing_paths {*}$args -group_path_count 1000 -endpoint_path_count 1]
  if { [llength $ends] == 0 } {
    fail "no path for $args"
  }
  return $ends
}

proc latest_arrival { ends } {
  set latest ""
  foreach end $ends {
    set arrival [$end data_arrival_time]
    if { $latest == "" || $arrival > $latest } {
      set latest $arrival
    }
  }
  return $latest
}

proc earliest_arrival { ends } {
  set earliest ""
  foreach end $ends {
    set arrival [$end data_arrival_time]
    if { $earliest == "" || $arrival < $earliest } {
      set earliest $arrival
    }
  }
  return $earliest
}

# Latest arrival of Q at comp_q that each decision register still captures:
# its required time less the path from the pin. Worst over the registers.
proc q_required { } {
  set worst ""
  set register ""
  foreach end [path_ends -from [get_ports comp_q] -path_delay max] {
    set path [$end path]
    set at_pin [[$path start_path] arrival]
    set required [expr {[$end data_required_time] - ([$end data_arrival_time] - $at_pin)}]
    if { $worst == "" || $required < $worst } {
      set worst $required
      set register [get_full_name [$end pin]]
    }
  }
  return [list $worst $register]
}

# arrivals and required times of every vertex, clocks included
worst_slack -max
worst_slack -min
sta::find_requireds
set dac_ports  [get_ports {dac_p[*] dac_n[*]}]
set clk_rise   [port_arrival clk rise max]
set clk_fall   [port_arrival clk fall max]
set clk_early  [port_arrival clk fall min]
set cmp_rise   [port_arrival cmp_clk rise max]
set cmp_fall   [port_arrival cmp_clk fall max]

# check_setup below leaves the clock arrivals at ports unsearched, so all
# are read above.

# -----------------------------------------------------------------------------
# Every endpoint timed
# -----------------------------------------------------------------------------
# A forwarded clock's port carries no data; the comp_q and CDAC checks time
# its edges as their clock.
set forwarded {}
foreach clock [all_clocks] {
  if { [get_property $clock is_generated] } {
    foreach source [get_property $clock sources] {
      if { [llength [get_ports -quiet [get_full_name $source]]] > 0 } {
        lappend forwarded [get_full_name $source]
      }
    }
  }
}

# check_setup lists the pins after a count; with nothing to warn it prints
# nothing.
proc warning_count { exempt args } {
  sta::redirect_string_begin
  check_setup -verbose {*}$args
  set text [sta::redirect_string_end]
  set count 0
  set listed 0
  set stated 0
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if { $line == "" } {
      continue
    }
    if { [regexp {There (?:is|are) (\d+)} $line -> number] } {
      incr stated $number
    } else {
      incr listed
      if { [lsearch -exact $exempt $line] < 0 } {
        incr count
      }
    }
  }
  # a warning in a form not read here must not pass as none
  if { $listed != $stated } {
    fail "unread check_setup output:\n$text"
  }
  return [list $count $text]
}

# -----------------------------------------------------------------------------
# Slack and the two windows, at the shortest allowed halves
# -----------------------------------------------------------------------------
if { $figures == "all" } {
  lassign [warning_count $forwarded -unconstrained_endpoints] unconstrained unconstrained_text
  lassign [warning_count {} -no_clock] unclocked unclocked_text

  set setup [worst_slack -max]
  set hold  [worst_slack -min]
  foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
      fail "no timed path at $corner ($setup, $hold)"
    }
  }

  # Comparator: from CMP_CLK rising at its port to the latest Q still taken.
  lassign [q_required] q_latest q_register
  set comparator_window [expr {$q_latest - $cmp_rise}]

  # CDAC: from the latest DAC output or SAMPLE fall after the falling edge
  # to the next CMP_CLK rise at its port, which is each check's required
  # time plus its output delay (the settling time).
  # Each search frees the path ends of the one before.
  set dac_window ""
  foreach to [list [list -to $dac_ports] [list -fall_to [get_ports sample]]] {
    foreach end [path_ends -fall_from [get_clocks clk] {*}$to -path_delay max] {
      set window [expr {[$end data_required_time] + [$end margin] - [$end data_arrival_time]}]
      if { $dac_window == "" || $window < $dac_window } {
        set dac_window $window
        set dac_port [get_full_name [$end pin]]
      }
    }
  }

  sta::redirect_file_begin $::env(REPORT)
  puts "Routed sequencer at the $corner library corner, derate $derate, SPEF from the flow"
  puts "Forwarded clock ports, no data endpoint: $forwarded"
  puts $unconstrained_text
  puts $unclocked_text
  puts "Comparator window set by $q_register, CDAC window by $dac_port"
  report_tns
  report_worst_slack -max
  report_worst_slack -min
  report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded
  report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded
  report_checks -from [get_ports comp_q] -path_delay max -fields {slew cap fanout} -format full_clock_expanded
  report_clock_latency
  sta::redirect_file_end

  puts [format "unconstrained_endpoints_%s = %d" $corner $unconstrained]
  puts [format "unclocked_pins_%s = %d" $corner $unclocked]
  puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
  puts "comparator_window_${corner}_ns = [ns $comparator_window]"
  puts "dac_settle_window_${corner}_ns = [ns $dac_window]"

  # The slack stands only where every endpoint is timed.
  if { $unconstrained == 0 && $unclocked == 0 } {
    puts [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
  } else {
    puts "corner_timing: untimed endpoints or clock pins at $corner, see $::env(REPORT)"
  }
}

# -----------------------------------------------------------------------------
# Routed delays for the whole-circuit benches, at a 50 % duty cycle
# -----------------------------------------------------------------------------
# Each counts from CLK at the clk port, and so holds the part of the pin's
# kit buf_2 delay that the routed net's load adds; OpenSTA leaves the cell's
# zero-load delay out, which the benches' own buf_2 has. The duty-cycle
# uncertainty comes off, so the capture requirement of Q is at the nominal
# falling edge.
foreach {launch capture} {clk clk  clk cmp_clk  cmp_clk clk} {
  set_clock_uncertainty -setup 0.0 -rise_from [get_clocks $launch] -fall_to [get_clocks $capture]
  set_clock_uncertainty -setup 0.0 -fall_from [get_clocks $launch] -rise_to [get_clocks $capture]
}

set route(cmp_clk_rise) [expr {$cmp_rise - $clk_rise}]
set route(cmp_clk_fall) [expr {$cmp_fall - $clk_fall}]
set route(sample_rise)  [expr {[latest_arrival [path_ends -rise_from [get_clocks clk] \
                            -rise_to [get_ports sample] -path_delay max]] - $clk_rise}]
set route(sample_fall)  [expr {[latest_arrival [path_ends -fall_from [get_clocks clk] \
                            -fall_to [get_ports sample] -path_delay max]] - $clk_fall}]
set route(dac_worst)    [expr {[latest_arrival [path_ends -fall_from [get_clocks clk] \
                            -to $dac_ports -path_delay max]] - $clk_fall}]
set route(dac_best)     [expr {[earliest_arrival [path_ends -fall_from [get_clocks clk] \
                            -to $dac_ports -path_delay min]] - $clk_early}]
set route(q_capture)    [expr {[lindex [q_required] 0] - $clk_fall}]

foreach name {cmp_clk_rise cmp_clk_fall sample_rise sample_fall dac_worst dac_best q_capture} {
  puts "route_${corner}_${name}_ns = [ns $route($name)]"
}
