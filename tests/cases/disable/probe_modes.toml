# Disable at the three drive modes of the definitions probe (doc/results.md, "Disable
# measures beside ours"): DM = 110 (strong), DM = 010 (weak pull-up against the header's
# pull-down resistor) and DM = 011 (weak pull-down against its pull-up resistor).

[[arc]]
pin = "PAD"
related_pin = "OE_N"
timing_type = "three_state_disable"
timing_sense = "positive_unate"
when = "DM[2] & DM[1] & !DM[0] & !SLOW"
grid = "disable"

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
