* RC ladder testbench
.include {netlist}

Xdut in out 0 ladder
Vin in 0 dc 1 pulse(0 1 1n 100p 100p 10n 20n)
Rload out 0 2k

.control
op
let out_dc = v(out)
print out_dc
tran 10p 10n
meas tran ladder_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.15 rise=1
.endc
.end
