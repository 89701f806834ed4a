// sky130_rk_sc_hd__rdfxtp_1: retention D flip-flop, rising edge, balloon latch (architecture 1.3).
// The flop (on VPWR) takes D on the rising edge of CLK; Q is its state. The balloon (on KAPWR) is a
// state of its own: while SAVE is high it copies the flop's state; while RESTORE is high and CLK is
// low it drives its state into the flop. The balloon keeps its state while SAVE is low.
// Protocol (as in Liberty and the datasheet):
//   - CLK low and stable during SAVE and RESTORE;
//   - SAVE low before SLEEP rises (the header's SLEEP, which collapses VPWR);
//   - RESTORE only after the switched rail is back;
//   - never SAVE and RESTORE together.
// A break of the first or the last rule that the model can see sets the state it would write to x:
// CLK rising or high while SAVE or RESTORE is high, SAVE and RESTORE high together, or SAVE or
// RESTORE at x. The other two rules involve the switched rail, which this model does not see:
// the supplies are ports only, and the flop's state is not lost when VPWR falls.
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

  reg flop;     // the slave's state, on VPWR
  reg balloon;  // the balloon latch's state, on KAPWR

  // Rising edge of CLK: the flop takes D, or x if RESTORE is not low. (CLK high while SAVE is
  // high sets the balloon to x in the SAVE block below.)
  always @(posedge CLK)
    flop <= (RESTORE === 1'b0) ? D : 1'bx;

  // RESTORE high: the balloon drives the flop while CLK is low.
  always @(RESTORE or SAVE or CLK or balloon) begin
    if (RESTORE === 1'b1)
      flop = (CLK === 1'b0 && SAVE === 1'b0) ? balloon : 1'bx;
    else if (RESTORE !== 1'b0 && flop !== balloon)
      flop = 1'bx;
  end

  // SAVE high: the balloon copies the flop while CLK is low.
  always @(SAVE or RESTORE or CLK or flop) begin
    if (SAVE === 1'b1)
      balloon = (CLK === 1'b0 && RESTORE === 1'b0) ? flop : 1'bx;
    else if (SAVE !== 1'b0 && balloon !== flop)
      balloon = 1'bx;
  end

  assign Q = flop;
endmodule
`default_nettype wire
