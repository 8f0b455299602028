# Held-out views of CI. Each is derated to a point that no grid, stencil or refinement uses
# and that lies off the default node lists on every axis it interpolates, written as
# build/views/sky130_fd_io__top_gpiov2_{corner}.lib with its derated tables beside it
# ({corner}.tables.json) and the netlist it was characterised on (build/netlist/{corner}.sp).
# signoff judges it as a [[corner]] (config/signoff_views.toml), and `ark-derate
# held-out-check` runs each check point directly at the view's own point. Paths are taken
# from the repository root.

# The fresh view interpolates core supply linearly over 1.60 and 1.80 V, and I/O supply by
# PCHIP over 3.00, 3.30 and 3.60 V, at 100 C and 0 years: 6 nodes.
[[view]]
corner = "tt_100C_1v70_3v15"
process = "tt"
core = 1.70
io = 3.15
temp = 100.0
age = 0.0
netlist = "schematic"
grid = "config/grid_ci.toml"
arcs = ["config/arcs.toml", "config/arcs_missed.toml"]
written = "config/arcs.toml"
trtol = 0.15
# OUT to PAD: 2 slews x 4 loads. Loads are total_output_net_capacitance and lie above the
# schematic pad's own 0.61 pF. The PAD transitions bend between 4 and 9 pF: over direct runs
# at 13 loads from 2.4 to 15.6 pF, linear interpolation between these four is within 2.11
# percent at this view's point and 2.31 percent at the aged view's (load-sweep-1,
# doc/results.md), where 2.4, 6.0 and 15.6 pF gave up to 5.30 and 5.89 percent.
slews = [0.01, 1.5]
loads = [2.4, 5.0, 8.0, 15.6]

# Every arc keeps signoff's tolerances. With the enable and disable arcs at trtol 1
# ([view.trtol_by_type]), signoff's stimulus times at this corner moved by 0.3 percent and
# one of its own transients ran into its 30-minute time-out (doc/results.md, ci-2core-8).

[view.grids.enable]
slews = [0.01, 1.5]
loads = [2.4, 5.0, 8.0, 15.6]

[view.grids.disable]
slews = [0.01, 1.5]
loads = [2.4, 15.6]

[view.grids.input]
slews = [0.5]
loads = [0.01, 0.2]

# signoff simulates the written combinational arc; every other arc gets one point here.
[[view.check]]
arc = "OE_N:PAD:three_state_enable"
slew = 1.5
load = 8.0

[[view.check]]
arc = "OE_N:PAD:three_state_disable"
slew = 1.5
load = 15.6

[[view.check]]
arc = "PAD:IN:combinational"
slew = 0.5
load = 0.2

# The temperature sense check: 1.80/3.30 V at 65 C is characterised beside this view's nodes,
# so that the grid store holds the pair 65 and 100 C there (the aged view's stencil holds both
# nodes too). `ark-derate sense-check` writes the temperature report over the store's nodes of
# that pair, and runs OUT to PAD directly at 0.01 ns and 2.4 pF (a load of the small half
# only) at both temperatures, outside the store.
[view.sense]
core = 1.80
io = 3.30
temps = [65.0, 100.0]
arc = "OUT:PAD:combinational"
slew = 0.01
load = 2.4

# The aged view interpolates temperature linearly over 65 and 100 C, and age linearly in t^n
# over 0 and 10 years (n = 0.45, the nfet_g5v0d10v5 threshold exponent of its ageing input), at
# 1.80/3.30 V: 4 nodes, of which 100 C at 0 years is one of the fresh view's and 65 C at 0
# years the sense check's. Its 10-year nodes run on the schematic aged to 10 years, and signoff
# judges it on the schematic aged to exactly 5 years (build/netlist/tt_080C_1v80_3v30_5y.sp),
# both written by the ageing before any aged node runs. Slews, loads, arcs and tolerances are
# the fresh view's, so that the nodes both need are one node each.
[[view]]
corner = "tt_080C_1v80_3v30_5y"
process = "tt"
core = 1.80
io = 3.30
temp = 80.0
age = 5.0
netlist = "schematic"
grid = "config/grid_ci.toml"
arcs = ["config/arcs.toml", "config/arcs_missed.toml"]
written = "config/arcs.toml"
trtol = 0.15
ageing = "tests/cases/ageing/held_out.toml"
slews = [0.01, 1.5]
loads = [2.4, 5.0, 8.0, 15.6]

[view.grids.enable]
slews = [0.01, 1.5]
loads = [2.4, 5.0, 8.0, 15.6]

[view.grids.disable]
slews = [0.01, 1.5]
loads = [2.4, 15.6]

[view.grids.input]
slews = [0.5]
loads = [0.01, 0.2]

# signoff simulates the written combinational arc on the 5-year netlist; every other arc gets
# one point here, run directly on the same netlist.
[[view.check]]
arc = "OE_N:PAD:three_state_enable"
slew = 1.5
load = 8.0

[[view.check]]
arc = "OE_N:PAD:three_state_disable"
slew = 1.5
load = 15.6

[[view.check]]
arc = "PAD:IN:combinational"
slew = 0.5
load = 0.2
