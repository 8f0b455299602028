# Extraction of the kit's pad layout with wire resistance on named nets and C only on
# every other net, flattened by ext2spice.
# Run as: magic -dnull -noconsole -rcfile <kit sky130A.magicrc> extract_rc.tcl
# with ARK_CELL, ARK_WORK and ARK_RC_NETS (a file of net names, one a line) in the
# environment. The capacitance settings are those of extract.tcl.
#
# With Magic 8.3.629 extresist stops with a segmentation fault as it begins the flattened
# top cell, with these settings and with tolerance 10 (doc/results.md, rc-extract-2), so this
# script has not yet written a netlist; `ark-derate extract --rc-from` reads one once it does.

set cell $::env(ARK_CELL)
set work $::env(ARK_WORK)
set listing [open $::env(ARK_RC_NETS) r]
set nets [split [string trim [read $listing]] "\n"]
close $listing

crashbackups stop
drc off
load $cell -dereference
# extresist on the hierarchy stopped with a segmentation fault in an ESD cell
# (doc/results.md, rc-extract-1), so the pad is flattened first; the flat cell takes
# the pad's name, so that ext2spice writes the same subcircuit.
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

# Every file goes to the work folder, never beside the kit's layout.
extract unique
extract path $work
extract do capacitance
extract do coupling
extract do resistance
extract no length
extract all

# extresist reads the flat .sim and .nodes files of ext2sim.
ext2sim labels on
ext2sim alias on
ext2sim -p $work -o $work/$cell.sim

# Only the listed nets get a resistor network; tolerance 0 keeps every listed net even
# where its resistance is small beside its drivers'.
extresist tolerance 0
extresist simplify off
eval extresist include $nets
extresist all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -p $work -o $work/$cell.spice
puts "ark-derate: extraction written"
quit -noprompt
