// Core registers that drive and sample one GPIO pad in strong push-pull mode.
module pad_top (CLK, RESET_N, DATA_A, DATA_B, DRIVE, SAMPLE, PAD);
  input CLK;
  input RESET_N;
  input DATA_A;
  input DATA_B;
  input DRIVE;
  output SAMPLE;
  inout PAD;

  reg out_q;
  reg oe_n_q;
  reg in_q;
  reg seen_q;
  wire pad_in;

  // CORE
  always @(posedge CLK or negedge RESET_N) begin
    if (!RESET_N) begin
      out_q <= 1'b0;
      oe_n_q <= 1'b1;   // released until the first clock
      in_q <= 1'b0;
      seen_q <= 1'b0;
    end else begin
      out_q <= (DATA_A ^ DATA_B) | (out_q & ~DRIVE);
      oe_n_q <= ~DRIVE;
      in_q <= pad_in;
      seen_q <= seen_q | (oe_n_q & in_q);
    end
  end

  assign SAMPLE = in_q ^ seen_q;

  // PAD
  sky130_fd_io__top_gpiov2 pad (
    .OUT(out_q),
    .OE_N(oe_n_q),
    .IN(pad_in),
    .PAD(PAD),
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
