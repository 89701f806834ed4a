// Register bank fragment for the mapping test
module keep_rtl (clk, sleep, save, restore, sel, a, b, y, q, ack);
  input clk, sleep, save, restore, sel;
  input [31:0] a, b;
  output [31:0] y;
  output q, ack;

  wire chain;

  // instantiated by name, as in cfgbank
  sky130_rk_sc_hd__hdrsw_1 sw0 (.SLEEP(sleep), .SLEEPOUT(chain));
  sky130_rk_sc_hd__hdrsw_1 sw1 (.SLEEP(chain), .SLEEPOUT(ack));
  sky130_rk_sc_hd__rdfxtp_1 bit0 (.CLK(clk), .D(y[0]), .SAVE(save), .RESTORE(restore), .Q(q));

  // one select fanning out to 32 multiplexers
  assign y = sel ? a : b;
endmodule
