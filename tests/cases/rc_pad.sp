* Linear RC stand-in for the GPIO pad, so that every delay, slew and pin capacitance of the flow has a hand-calculated value

.SUBCKT sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL
+ ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO
+ ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD
+ PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL

* PIN CAPACITORS
C_OUT OUT 0 20f
C_PAD PAD 0 0.5p

* OUTPUT TIES
* The testbench puts only a capacitor on IN and IN_H, so each gets a resistor to
* ground to give it a DC path.
R_IN IN VSSD 1meg
R_IN_H IN_H VSSD 1meg

* PULL-UP
R_UP VDDIO up_out 100
S_UP_OUT up_out up_enable OUT 0 above_half
S_UP_ENABLE up_enable PAD 0 OE_N below_half

* PULL-DOWN
R_DN VSSIO down_out 250
S_DN_OUT down_out down_enable 0 OUT below_half
S_DN_ENABLE down_enable PAD 0 OE_N below_half

* SWITCHES
* Both models switch at 0.9 V, half of the 1.8 V core supply. below_half sees the
* control voltage negated, so it closes while the pin is below 0.9 V.
.model above_half sw vt=0.9 vh=0 ron=0.1 roff=1e12
.model below_half sw vt=-0.9 vh=0 ron=0.1 roff=1e12

.ENDS sky130_fd_io__top_gpiov2
