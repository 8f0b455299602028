* ark-derate timed path sky130_fd_sc_hd__buf_4 to sky130_fd_io__top_gpiov2 OUT to PAD to IN
{models}
.include {cell_netlist}
.include {pad_netlist}
.option klu method=gear reltol=1e-3 trtol=0.15 seed=1
* Metal islands of an extracted layout couple only; rshunt gives them a DC path, as in
* every characterisation deck (templates/deck.sp).
.option rshunt=1e12
.temp {temp}

* SUPPLIES
VVCCD vccd 0 {vccd}
VVCCHIB vcchib 0 {vcchib}
VVDDIO vddio 0 {vddio}
VVDDIO_Q vddio_q 0 {vddio}
VVDDA vdda 0 {vddio}
VVSWITCH vswitch 0 {vddio}
VVSSD vssd 0 0
VVSSA vssa 0 0
VVSSIO vssio 0 0
VVSSIO_Q vssio_q 0 0

* STIMULUS AND LOAD
VA a 0 PULSE(0 {vccd} {t_edge} {ramp} {ramp} {width} {period})
CLOAD pad 0 {load}
CIN in 0 {in_load}

* PATH
XDRIVER a vssd vssd vccd vccd out sky130_fd_sc_hd__buf_4
XPAD amuxbus_a amuxbus_b 0 0
+ 0 vccd vccd 0 vddio 0 vdda vcchib
+ vswitch vddio 0 0 in in_h 0 0 out pad
+ pad_a_esd_0_h pad_a_esd_1_h pad_a_noesd_h 0 tie_hi_esd tie_lo_esd vccd vcchib
+ vdda vddio vddio_q vssa vssd vssio vssio_q vswitch 0
+ sky130_fd_io__top_gpiov2

.control
set num_threads=1
tran {tstep} {tstop}
meas tran delay_pad_rise trig v(a) val={a_threshold} td={rise_after} rise=1 targ v(pad) val={pad_threshold} td={rise_after} rise=1
meas tran delay_pad_fall trig v(a) val={a_threshold} td={fall_after} fall=1 targ v(pad) val={pad_threshold} td={fall_after} fall=1
meas tran delay_in_rise trig v(a) val={a_threshold} td={rise_after} rise=1 targ v(in) val={in_threshold} td={rise_after} rise=1
meas tran delay_in_fall trig v(a) val={a_threshold} td={fall_after} fall=1 targ v(in) val={in_threshold} td={fall_after} fall=1
let path_pad_rise = delay_pad_rise
let path_pad_fall = delay_pad_fall
let path_in_rise = delay_in_rise
let path_in_fall = delay_in_fall
print path_pad_rise
print path_pad_fall
print path_in_rise
print path_in_fall
.endc
.end
