* Transistor-level stand-in for the GPIO pad, written for tests: kit fets drive PAD from OUT
* through a level shifter, and OE_N turns the driver off

.SUBCKT sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL
+ ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO
+ ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD
+ PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL

* CORE INVERTERS
XCORE.XN_OUT out_b OUT VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCORE.XP_OUT out_b OUT VCCHIB VCCHIB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XCORE.XN_OE enable OE_N VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCORE.XP_OE enable OE_N VCCHIB VCCHIB sky130_fd_pr__pfet_01v8 w=2 l=0.15

* LEVEL SHIFTER
* shift_b is pulled low only while OUT is high and the driver is enabled. OE_N also resets
* the latch, so that a disabled pad never keeps its pull-up on.
XSHIFT.XN_SET shift_b OUT shift_stack VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XSHIFT.XN_ENABLE shift_stack enable VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XSHIFT.XN_RESET shift out_b VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSHIFT.XN_OFF shift OE_N VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XSHIFT.XP_SET shift_b shift VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XSHIFT.XP_RESET shift shift_b VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* PREDRIVER
XPRE.XN gate shift VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XPRE.XP gate shift VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

* OUTPUT DRIVER
* The enable nfet sees only the 1.8 V core level on its gate, so it is twice the width of
* the switching nfet above it.
XDRIVE.XP PAD gate VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5
XDRIVE.XN PAD gate drive_stack VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
XDRIVE.XN_ENABLE drive_stack enable VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5

* OUTPUT TIES
* The testbench puts only a capacitor on IN and IN_H, so each gets a resistor to ground to
* give it a DC path.
R_IN IN VSSD 1meg
R_IN_H IN_H VSSD 1meg

.ENDS sky130_fd_io__top_gpiov2
