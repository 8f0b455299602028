# Disable in the weak-pull modes, where the level before the disable is not a rail:
# DM = 010 holds PAD high through its weak pull-up and DM = 011 holds it low through its
# weak pull-down, each against the header's pull resistor.

[[arc]]
pin = "PAD"
related_pin = "OE_N"
timing_type = "three_state_disable"
timing_sense = "positive_unate"
when = "!DM[2] & DM[1] & !DM[0] & !SLOW"
grid = "disable"

[[arc]]
pin = "PAD"
related_pin = "OE_N"
timing_type = "three_state_disable"
timing_sense = "positive_unate"
when = "!DM[2] & DM[1] & DM[0] & !SLOW"
grid = "disable"

# The load index counts the pad's capacitance with the strong driver off.
[[capacitance]]
pin = "PAD"
when = "OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
