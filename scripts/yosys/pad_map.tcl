proc ark_fail {message} {
  puts stderr "ARK_ERROR $message"
  exit 1
}

proc ark_path {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    ark_fail "$name is not set"
  }
  set path [string trim $::env($name)]
  if {![file readable $path]} {
    ark_fail "$name names no readable file: '$path'"
  }
  return $path
}

proc ark_word {name} {
  if {![info exists ::env($name)] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $::env($name)]} {
    ark_fail "$name is not one identifier"
  }
  return $::env($name)
}

# INPUTS
set hd_lib [ark_path ARK_HD_LIB]
set pad_lib [ark_path ARK_PAD_LIB]
set verilog [ark_path ARK_VERILOG]
set top [ark_word ARK_TOP]

# DESIGN
yosys read_liberty -lib $hd_lib
yosys read_liberty -lib $pad_lib
yosys read_verilog $verilog
yosys hierarchy -check -top $top

# SYNTHESIS
yosys synth -top $top -flatten
yosys dfflibmap -liberty $hd_lib
yosys abc -liberty $hd_lib
yosys opt_clean -purge
yosys hierarchy -check -top $top
yosys check -assert

# REPORT
yosys log ARK_STAT_BEGIN
yosys stat -liberty $hd_lib -liberty $pad_lib
yosys log ARK_STAT_END
yosys log ARK_MAP_DONE
