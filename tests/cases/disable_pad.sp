* MOSFET driver stand-in for the GPIO pad, whose output disable takes a known delay

.SUBCKT sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL
+ ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO
+ ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD
+ PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL

* PIN CAPACITORS
C_OUT OUT 0 20f
C_PAD PAD 0 1.2p

* OUTPUT TIES
* The testbench puts only a capacitor on IN and IN_H, so each gets a resistor to
* ground to give it a DC path.
R_IN IN VSSD 1meg
R_IN_H IN_H VSSD 1meg

* ENABLE DELAY
* The buffer keeps the 50 ohm line off the OE_N pin, which stays a pure input.
E_OE oe_line 0 OE_N 0 1
T_OE oe_line 0 oe_late 0 Z0=50 TD=2n
R_OE_END oe_late 0 50

* GATE DRIVE
* Each B source snaps between the rails at half of VCCHIB on the delayed OE_N and on
* OUT. The 1 ps RC behind it makes the step control resolve the snap, because
* otherwise the solver steps straight across it and a measure interpolates the
* channel current over a step as long as the deck's largest.
B_UP_DRIVE up_drive 0 V = v(VDDIO) * (1 - u(v(VCCHIB)/2 - v(oe_late)) * u(v(OUT) - v(VCCHIB)/2))
B_DN_DRIVE dn_drive 0 V = v(VDDIO) * u(v(VCCHIB)/2 - v(oe_late)) * u(v(VCCHIB)/2 - v(OUT))
R_UP_GATE up_drive up_gate 1k
R_DN_GATE dn_drive dn_gate 1k
C_UP_GATE up_gate 0 1f
C_DN_GATE dn_gate 0 1f

* DRIVER
* Only W/L counts in a level-1 model without capacitances, so the kit's scale option
* does no harm. With the gate off the drain junctions leave PAD a DC path.
M_UP PAD up_gate VDDIO VDDIO driver_p W=40u L=1u
M_DN PAD dn_gate VSSIO VSSIO driver_n W=40u L=1u
.model driver_p pmos level=1 vto=-0.7 kp=1e-4
.model driver_n nmos level=1 vto=0.7 kp=1e-4

.ENDS sky130_fd_io__top_gpiov2
