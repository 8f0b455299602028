proc ark_fail {message} {
  puts stderr "ARK_ERROR $message"
  exit 1
}

proc ark_number {name} {
  if {![info exists ::env($name)]} {
    ark_fail "$name is not set"
  }
  set value $::env($name)
  if {![string is double -strict $value] || $value <= 0.0} {
    ark_fail "$name is not a positive number: '$value'"
  }
  return $value
}

proc ark_text {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    ark_fail "$name is not set"
  }
  return [string trim $::env($name)]
}

# DESIGN AND CONSTRAINTS (ns and pF)
proc ark_read_path_design {libraries verilog top transition load} {
  foreach library $libraries {
    read_liberty $library
  }
  read_verilog $verilog
  link_design $top

  # OpenSTA links a missing cell as a black box with only a warning.
  foreach instance [get_cells *] {
    if {[get_property $instance liberty_cell] eq "NULL"} {
      ark_fail "instance [get_full_name $instance] ([get_property $instance ref_name]) has no Liberty cell"
    }
  }

  set_cmd_units -time ns -capacitance pF
  set_input_transition $transition [get_ports A]
  set_load $load [get_ports PAD]
}

# PATHS
# Arrival of the worst path from A to a port on one edge, read by the command
# `arrival` on the path, or "" if there is none. A path end is only valid until
# the next search, so its arrival is read at once.
proc ark_path_arrival {edge port arrival digits} {
  set ends [find_timing_paths -${edge}_from [get_ports A] -${edge}_to [get_ports $port] \
              -path_delay max -unconstrained -group_path_count 1 -endpoint_path_count 1]
  if {[llength $ends] == 0} {
    return ""
  }
  set value [{*}$arrival [[lindex $ends 0] path]]
  if {![string is double -strict $value] || $value <= 0.0} {
    ark_fail "arrival of the $edge path to $port is not a positive number: '$value'"
  }
  report_checks -${edge}_from [get_ports A] -${edge}_to [get_ports $port] \
    -path_delay max -unconstrained -fields {slew cap input_pins} -digits $digits
  return $value
}

# Prints ARK_PATH with the A to PAD arrival of each edge and exits 2 if an edge
# has no path.
proc ark_report_paths {arrival digits} {
  set missing 0
  foreach edge {rise fall} {
    set value [ark_path_arrival $edge PAD $arrival $digits]
    if {$value eq ""} {
      puts "ARK_NO_PATH $edge"
      set missing 1
      continue
    }
    puts "ARK_PATH $edge $value"
  }
  if {$missing} {
    exit 2
  }
}
