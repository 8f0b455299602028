* sky130_fd_io__top_gpiov2 flat netlist operating point
{models}
.include {netlist}

Xpad AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM2 DM1 DM0 ENABLE_H ENABLE_INP_H
+ ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N
+ OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL sky130_fd_io__top_gpiov2

* SUPPLIES
Vvccd VCCD 0 1.8
Vvcchib VCCHIB 0 1.8
Vvdda VDDA 0 3.3
Vvddio VDDIO 0 3.3
Vvddio_q VDDIO_Q 0 3.3
Vvswitch VSWITCH 0 3.3
Vvssa VSSA 0 0
Vvssd VSSD 0 0
Vvssio VSSIO 0 0
Vvssio_q VSSIO_Q 0 0

* STRONG PUSH-PULL OUTPUT, DRIVING HIGH
Vdm2 DM2 0 3.3
Vdm1 DM1 0 3.3
Vdm0 DM0 0 0
Venable_h ENABLE_H 0 3.3
Venable_inp_h ENABLE_INP_H 0 3.3
Venable_vdda_h ENABLE_VDDA_H 0 3.3
Venable_vddio ENABLE_VDDIO 0 1.8
Venable_vswitch_h ENABLE_VSWITCH_H 0 0
Vhld_h_n HLD_H_N 0 3.3
Vhld_ovr HLD_OVR 0 0
Vib_mode_sel IB_MODE_SEL 0 0
Vinp_dis INP_DIS 0 0
Voe_n OE_N 0 0
Vout OUT 0 1.8
Vslow SLOW 0 0
Vvtrip_sel VTRIP_SEL 0 0
Vanalog_en ANALOG_EN 0 0
Vanalog_pol ANALOG_POL 0 0
Vanalog_sel ANALOG_SEL 0 0

.control
op
let pad_voltage = v(pad)
let in_voltage = v(in)
print pad_voltage in_voltage
.endc
.end
