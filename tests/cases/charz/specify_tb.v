// specify testbench
// Prints each path delay of the rdfxtp_1 and hdrsw_1 models as `name = value`, in ns.
`timescale 1ns / 1ps
`default_nettype none
module specify_tb;
  reg CLK = 0, D = 0, SAVE = 0, RESTORE = 0, SLEEP = 0;
  wire Q, SLEEPOUT;
  wire KAPWR, VGND, VNB, VPB, VPWR, VIRTPWR;
  sky130_rk_sc_hd__rdfxtp_1 flop (.CLK(CLK), .D(D), .SAVE(SAVE), .RESTORE(RESTORE), .KAPWR(KAPWR),
                                  .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Q(Q));
  sky130_rk_sc_hd__hdrsw_1 switch (.SLEEP(SLEEP), .SLEEPOUT(SLEEPOUT), .KAPWR(KAPWR), .VIRTPWR(VIRTPWR),
                                   .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR));
  realtime t0;
  initial begin
    #10 SLEEP = 1; t0 = $realtime; @(SLEEPOUT); $display("sleep_sleepout_rise_ns = %0.3f", $realtime - t0);
    #10 SLEEP = 0; t0 = $realtime; @(SLEEPOUT); $display("sleep_sleepout_fall_ns = %0.3f", $realtime - t0);
    // Q = 0, then CLK takes D = 1 and D = 0
    #10 CLK = 1; #5 CLK = 0; D = 1;
    #10 CLK = 1; t0 = $realtime; @(Q); $display("clk_q_rise_ns = %0.3f", $realtime - t0);
    #5 CLK = 0; D = 0;
    #10 CLK = 1; t0 = $realtime; @(Q); $display("clk_q_fall_ns = %0.3f", $realtime - t0);
    // save Q = 0, take Q = 1, restore: Q falls
    #5 CLK = 0; #5 SAVE = 1; #5 SAVE = 0; D = 1;
    #5 CLK = 1; #5 CLK = 0;
    #5 RESTORE = 1; t0 = $realtime; @(Q); $display("restore_q_fall_ns = %0.3f", $realtime - t0);
    // take Q = 1 and save it, take Q = 0, restore: Q rises
    #5 RESTORE = 0; D = 1; #5 CLK = 1; #5 CLK = 0; #5 SAVE = 1; #5 SAVE = 0; D = 0;
    #5 CLK = 1; #5 CLK = 0;
    #5 RESTORE = 1; t0 = $realtime; @(Q); $display("restore_q_rise_ns = %0.3f", $realtime - t0);
    #5 RESTORE = 0;
    $finish;
  end
endmodule
`default_nettype wire
