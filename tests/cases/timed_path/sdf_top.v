module sdf_top (A, EN, PAD, IN);
  input A;
  input EN;
  inout PAD;
  output IN;

  wire out;
  wire oe_n;

  sky130_fd_sc_hd__buf_4 driver (.A(A), .X(out));
  sky130_fd_sc_hd__buf_4 enable (.A(EN), .X(oe_n));

  sky130_fd_io__top_gpiov2 pad (
    .OUT(out),
    .PAD(PAD),
    .IN(IN),
    .OE_N(oe_n),
    .DM(3'b110),
    .SLOW(1'b0),
    .INP_DIS(1'b0),
    .ENABLE_INP_H(1'b0),
    .ENABLE_H(1'b1),
    .HLD_H_N(1'b1),
    .ENABLE_VDDA_H(1'b1),
    .ENABLE_VSWITCH_H(1'b1),
    .ENABLE_VDDIO(1'b1),
    .HLD_OVR(1'b0),
    .ANALOG_EN(1'b0),
    .ANALOG_SEL(1'b0),
    .ANALOG_POL(1'b0),
    .IB_MODE_SEL(1'b0),
    .VTRIP_SEL(1'b0)
  );
endmodule
