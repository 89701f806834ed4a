// specify_gate test gate, X = (A & !B) ^ C
`timescale 1ns / 1ps
`default_nettype none
module specify_gate (A, B, C, X);
  input  A;
  input  B;
  input  C;
  output X;
  assign X = (A & !B) ^ C;
endmodule
`default_nettype wire
