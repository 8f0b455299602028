# A node of the inversion study (doc/results.md, "Inversion study"): ff 1.95/5.50 V at -40 C on
# the extracted netlist, OUT to PAD and the enable arc at two slews and two loads inside the
# kit's index range. The first load lies above PAD's own capacitance at every study node.
name = "sky130_fd_io__top_gpiov2_ff_n40C_1v95_5v50"
process = "ff"
core = 1.95
io = 5.50
temp = -40.0
age = 0.0
slews = [0.01, 1.5]
loads = [4.0, 15.6]

[grids.enable]
slews = [0.01, 1.5]
loads = [4.0, 15.6]
