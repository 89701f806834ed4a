// sky130_rk_sc_hd__aotap_1 well tap model, no logic
`timescale 1ns / 1ps
`default_nettype none
module sky130_rk_sc_hd__aotap_1 (KAPWR, VGND, VPWR);
  inout KAPWR;
  inout VGND;
  inout VPWR;
endmodule
`default_nettype wire
