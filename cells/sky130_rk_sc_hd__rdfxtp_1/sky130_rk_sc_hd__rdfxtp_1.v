// sky130_rk_sc_hd__rdfxtp_1 retention flip-flop model
`timescale 1ns / 1ps
`default_nettype none
module sky130_rk_sc_hd__rdfxtp_1 (CLK, D, SAVE, RESTORE, KAPWR, VGND, VNB, VPB, VPWR, Q);
  input  CLK;
  input  D;
  input  SAVE;
  input  RESTORE;
  inout  KAPWR;
  inout  VGND;
  inout  VNB;
  inout  VPB;
  inout  VPWR;
  output Q;

  // The supplies are ports only, so the flop keeps its state when VPWR falls.
  reg flop;     // the slave's state, on VPWR
  reg balloon;  // the balloon latch's state, on KAPWR

  // take D on the rising edge
  always @(posedge CLK)
    flop <= (RESTORE === 1'b0) ? D : 1'bx;

  // restore the balloon into the flop
  always @(RESTORE or SAVE or CLK or balloon) begin
    if (RESTORE === 1'b1)
      flop = (CLK === 1'b0 && SAVE === 1'b0) ? balloon : 1'bx;
    else if (RESTORE !== 1'b0 && flop !== balloon)
      flop = 1'bx;
  end

  // save the flop into the balloon
  always @(SAVE or RESTORE or CLK or flop) begin
    if (SAVE === 1'b1)
      balloon = (CLK === 1'b0 && RESTORE === 1'b0) ? flop : 1'bx;
    else if (SAVE !== 1'b0 && balloon !== flop)
      balloon = 1'bx;
  end

  assign Q = flop;
endmodule
`default_nettype wire
