* ark-derate batch {batch}
.lib {models} {corner}
.include {netlist}
.option klu method=gear reltol=1e-3 trtol=0.15 seed=1
.temp {temp}

* SUPPLIES, INPUTS, LOADS AND PAD DRIVERS
{sources}

XDUT {ports} sky130_fd_io__top_gpiov2

.control
set num_threads=1
{points}
.endc
.end
