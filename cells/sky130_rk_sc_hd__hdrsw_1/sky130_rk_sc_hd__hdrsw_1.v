// sky130_rk_sc_hd__hdrsw_1: x1 header switch, KAPWR to VIRTPWR (architecture 1.3).
// SLEEP high turns the switch off and the rail bleeder on. SLEEPOUT rises with SLEEP
// and falls once the switch is on and VIRTPWR has come near full rail; this digital
// model takes the rail as good, so SLEEPOUT follows SLEEP. VPWR passes through.
`timescale 1ns / 1ps
`default_nettype none
module sky130_rk_sc_hd__hdrsw_1 (SLEEP, SLEEPOUT, KAPWR, VIRTPWR, VGND, VNB, VPB, VPWR);
  input  SLEEP;
  output SLEEPOUT;
  inout  KAPWR;
  inout  VIRTPWR;
  inout  VGND;
  inout  VNB;
  inout  VPB;
  inout  VPWR;
  assign SLEEPOUT = SLEEP;
endmodule
`default_nettype wire
