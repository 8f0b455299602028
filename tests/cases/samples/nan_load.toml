# A sample whose second load is not a number.
name = "sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30"
process = "tt"
core = 1.80
io = 3.30
temp = 25.0
age = 0.0
slews = [0.01, 1.5]
loads = [2.4, nan]
