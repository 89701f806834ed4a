// specify_dff test flop with an ff group
`timescale 1ns / 1ps
`default_nettype none
module specify_dff (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;
  reg q;
  always @(posedge CLK)
    q <= D;
  assign Q = q;
endmodule
`default_nettype wire
