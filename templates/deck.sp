* ark-derate batch {batch}
{models}
.include {netlist}
.option {solver} method=gear reltol={reltol} trtol={trtol} seed=1
* Metal islands of an extracted layout couple only; rshunt gives them a DC path.
.option rshunt=1e12
.temp {temp}

* SUPPLIES, INPUTS, LOADS AND PAD DRIVERS
{sources}

XDUT {ports} sky130_fd_io__top_gpiov2

.control
set num_threads=1
{saves}
{points}
.endc
.end
