source [file join [file dirname [info script]] path_common.tcl]

# Arrival in ns, as set_cmd_units gives it
proc ark_arrival_ns {path} {
  return [get_property $path arrival]
}

# Puts the load on a port and requires OpenSTA to see exactly that on its net.
# The deck hangs only this capacitor on the node, so a pin or wire capacitance
# that OpenSTA adds beside it would make the two disagree.
proc ark_set_exact_load {port load} {
  if {[llength [get_ports -quiet $port]] != 1} {
    ark_fail "design has no port $port"
  }
  set_load $load [get_ports $port]
  set net [get_nets $port]
  set scene [sta::cmd_scene]
  foreach min_max {min max} {
    set total [sta::capacitance_sta_ui [$net capacitance $scene $min_max]]
    if {abs($total - $load) > 1e-6 * $load} {
      ark_fail "OpenSTA puts $total pF on net $port ($min_max), not the $load pF of set_load"
    }
  }
}

# Prints ARK_PATH with the arrival of each port and edge, and exits 2 if one
# has no path.
proc ark_report_ports {ports arrival digits} {
  set missing 0
  foreach port $ports {
    foreach edge {rise fall} {
      set value [ark_path_arrival $edge $port $arrival $digits]
      if {$value eq ""} {
        puts "ARK_NO_PATH $port $edge"
        set missing 1
        continue
      }
      puts "ARK_PATH $port $edge $value"
    }
  }
  if {$missing} {
    exit 2
  }
}

# Ports to time, a list of PAD and IN with neither named twice
proc ark_endpoints {name} {
  set ports [ark_text $name]
  if {![string is list $ports]} {
    ark_fail "$name is not a list: '$ports'"
  }
  foreach port $ports {
    if {$port ni {PAD IN}} {
      ark_fail "$name names '$port', which is not PAD or IN"
    }
  }
  if {[llength [lsort -unique $ports]] != [llength $ports]} {
    ark_fail "$name names a port twice: '$ports'"
  }
  return $ports
}

proc ark_main {} {
  # INPUTS (ns and pF)
  set libraries [ark_text ARK_LIBERTY]
  set verilog [ark_text ARK_VERILOG]
  set top [ark_text ARK_TOP]
  set transition [ark_number ARK_TRANSITION]
  set load [ark_number ARK_LOAD]
  set in_load [ark_number ARK_IN_LOAD]
  set ports [ark_endpoints ARK_ENDPOINTS]

  ark_read_path_design $libraries $verilog $top $transition $load

  # PAD TO IN
  # Set up only when IN is asked for, so that a view without the PAD to IN arc
  # is timed to PAD with nothing from the IN side. OpenSTA drops a path that leaves an
  # instance by a bidirect pin and comes back into the same instance (OUT to
  # PAD, then PAD to IN). The variable enables it, with the PAD slew of the OUT
  # to PAD arc as input to PAD to IN.
  if {"IN" in $ports} {
    ark_set_exact_load IN $in_load
    set ::sta_internal_bidirect_instance_paths_enabled 1
  }

  ark_report_ports $ports ark_arrival_ns 4
}

if {[catch ark_main message]} {
  ark_fail $message
}
