# A sample at a core supply of zero.
name = "sky130_fd_io__top_gpiov2_tt_025C_0v00_3v30"
process = "tt"
core = 0.0
io = 3.30
temp = 25.0
age = 0.0
slews = [0.01, 1.5]
loads = [2.4, 15.6]
