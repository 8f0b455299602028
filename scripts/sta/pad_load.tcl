# The load that OpenSTA sees at the pad's PAD pin for two port loads. OpenSTA counts the
# pin's own Liberty capacitance in the net, so the tables' index is the port load plus it.
foreach library $::env(ARK_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(ARK_VERILOG)
link_design $::env(ARK_TOP)
set_cmd_units -time ns -capacitance pF
set_input_transition 0.1 [get_ports A]
foreach load {2.0 5.0} {
    set_load $load [get_ports PAD]
    puts "ARK_PORT_LOAD $load"
    report_net -digits 4 PAD
}
