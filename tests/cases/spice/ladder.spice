* Two-level RC ladder with mixed-case names and an empty cell
.subckt ladder IN OUT gnd_ref
Xfirst in mid GND_REF Section
xSecond MID out gnd_ref section
xtie mid gnd_ref empty_cell
.ends ladder

.SUBCKT section a b ref
Rseries a node<1> 1k
+ tc1=0
Cshunt node<1> ref 1p
Rout NODE<1> b 1k
.ENDS

.SUBCKT Empty_Cell p n
.ENDS Empty_Cell
