source [file join [file dirname [info script]] path_common.tcl]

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

proc ark_arrival_seconds {path} {
  return [$path arrival]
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

  ark_read_path_design $libraries $verilog $top $transition $load
  set_input_transition $transition [get_ports EN]

  # SDF
  if {$mode eq "write"} {
    # OE_N falls to enable, and the enable arc is looked up at this slew
    puts "ARK_ENABLE_SLEW [get_property [get_pins pad/OE_N] slew_max_fall]"
    write_sdf -digits $digits -no_timestamp $sdf
  } else {
    read_sdf $sdf
    report_annotated_delay -report_annotated
    puts "ARK_ENABLE_SLEW [get_property [get_pins pad/OE_N] slew_max_fall]"
  }
  foreach {from to} $arcs {
    ark_annotation $from $to
  }

  # The arrival is printed in seconds as OpenSTA holds it, so only the SDF rounds it.
  ark_report_paths ark_arrival_seconds 6
}

if {[catch ark_main message]} {
  ark_fail $message
}
