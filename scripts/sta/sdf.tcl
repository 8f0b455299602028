proc ark_fail {message} {
  puts stderr "ARK_ERROR $message"
  exit 1
}

proc ark_text {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    ark_fail "$name is not set"
  }
  return [string trim $::env($name)]
}

proc ark_number {name} {
  set value [ark_text $name]
  if {![string is double -strict $value] || $value <= 0.0} {
    ark_fail "$name is not a positive number: '$value'"
  }
  return $value
}

proc ark_count {name} {
  set value [ark_text $name]
  if {![string is integer -strict $value] || $value <= 0} {
    ark_fail "$name is not a positive whole number: '$value'"
  }
  return $value
}

proc ark_annotation {from to} {
  set edges [get_timing_edges -from [get_pins $from] -to [get_pins $to]]
  if {[llength $edges] == 0} {
    ark_fail "no timing arc from $from to $to"
  }
  set scene [sta::cmd_scene]
  foreach edge $edges {
    foreach arc [$edge timing_arcs] {
      set annotated [$edge delay_annotated $arc $scene max]
      puts "ARK_ANNOTATED $from $to [$arc from_edge_name] [$arc to_edge_name] $annotated"
    }
  }
}

proc ark_main {} {
  # INPUTS (ns and pF)
  set mode [ark_text ARK_SDF_MODE]
  if {$mode ne "write" && $mode ne "read"} {
    ark_fail "ARK_SDF_MODE is neither write nor read: '$mode'"
  }
  set libraries [ark_text ARK_LIBERTY]
  set verilog [ark_text ARK_VERILOG]
  set top [ark_text ARK_TOP]
  set transition [ark_number ARK_TRANSITION]
  set load [ark_number ARK_LOAD]
  set sdf [ark_text ARK_SDF]
  set digits [ark_count ARK_SDF_DIGITS]
  set arcs [ark_text ARK_ARCS]
  if {[llength $arcs] == 0 || [llength $arcs] % 2 != 0} {
    ark_fail "ARK_ARCS is not a list of pin pairs: '$arcs'"
  }

  # DESIGN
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

  # CONSTRAINTS
  set_cmd_units -time ns -capacitance pF
  set_input_transition $transition [get_ports A]
  set_load $load [get_ports PAD]

  # SDF
  if {$mode eq "write"} {
    write_sdf -digits $digits -no_timestamp $sdf
  } else {
    read_sdf $sdf
    report_annotated_delay -report_annotated
  }
  foreach {from to} $arcs {
    ark_annotation $from $to
  }

  # PATHS
  # The arrival is printed in seconds as OpenSTA holds it, so only the SDF rounds it.
  set missing 0
  foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_from [get_ports A] -${edge}_to [get_ports PAD] \
                -path_delay max -unconstrained -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
      puts "ARK_NO_PATH $edge"
      set missing 1
      continue
    }
    set arrival [[[lindex $ends 0] path] arrival]
    if {![string is double -strict $arrival] || $arrival <= 0.0} {
      ark_fail "arrival of the $edge path is not a positive number: '$arrival'"
    }
    report_checks -${edge}_from [get_ports A] -${edge}_to [get_ports PAD] \
      -path_delay max -unconstrained -fields {slew cap input_pins} -digits 6
    puts "ARK_PATH $edge $arrival"
  }
  if {$missing} {
    exit 2
  }
}

if {[catch ark_main message]} {
  ark_fail $message
}
