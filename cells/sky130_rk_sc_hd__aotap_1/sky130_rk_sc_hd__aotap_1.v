// sky130_rk_sc_hd__aotap_1: always-on well tap. The n-well is tied to KAPWR and the
// substrate to VGND; VPWR is the row rail passing through. No logic.
`timescale 1ns / 1ps
`default_nettype none
module sky130_rk_sc_hd__aotap_1 (KAPWR, VGND, VPWR);
  inout KAPWR;
  inout VGND;
  inout VPWR;
endmodule
`default_nettype wire
