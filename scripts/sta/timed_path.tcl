source [file join [file dirname [info script]] path_common.tcl]

# Arrival in ns, as set_cmd_units gives it
proc ark_arrival_ns {path} {
  return [get_property $path arrival]
}

proc ark_main {} {
  # INPUTS (ns and pF)
  set libraries [ark_text ARK_LIBERTY]
  set verilog [ark_text ARK_VERILOG]
  set top [ark_text ARK_TOP]
  set transition [ark_number ARK_TRANSITION]
  set load [ark_number ARK_LOAD]

  ark_read_path_design $libraries $verilog $top $transition $load
  ark_report_paths ark_arrival_ns 4
}

if {[catch ark_main message]} {
  ark_fail $message
}
