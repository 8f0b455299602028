# C-only extraction of the kit's pad layout, flattened by ext2spice.
# Run as: magic -dnull -noconsole -rcfile <kit sky130A.magicrc> extract.tcl
# with ARK_CELL and ARK_WORK in the environment.

set cell $::env(ARK_CELL)
set work $::env(ARK_WORK)

crashbackups stop
drc off
load $cell -dereference
select top cell

# Labels drawn on separate pieces get a _uq suffix, so a supply that the layout
# leaves in pieces shows as a net of its own and must be joined by name.
extract unique
extract path $work/ext
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

# Fingers stay apart and every capacitor is written; the reduction is ours.
ext2spice format ngspice
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice -p $work/ext -o $work/$cell.spice
puts "ark-derate: extraction written"
quit -noprompt
