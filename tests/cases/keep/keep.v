// Netlist for the buffer-removal test
module keep (clk, d, sleep, save, restore, a, q, ack, y);
  input clk, d, sleep, save, restore, a;
  output q, ack, y;

  wire chain, d_b, d_buf, d_in;

  // header chain and one retention flop
  sky130_rk_sc_hd__hdrsw_1 sw0 (.SLEEP(sleep), .SLEEPOUT(chain));
  sky130_rk_sc_hd__hdrsw_1 sw1 (.SLEEP(chain), .SLEEPOUT(ack));
  sky130_rk_sc_hd__rdfxtp_1 bit0 (.CLK(clk), .D(d_in), .SAVE(save), .RESTORE(restore), .Q(q));

  // kit logic, with a buffer between two inner nets that remove_buffers may take out
  sky130_fd_sc_hd__inv_1 inv0 (.A(d), .Y(d_b));
  sky130_fd_sc_hd__buf_2 spare (.A(d_b), .X(d_buf));
  sky130_fd_sc_hd__inv_1 inv1 (.A(d_buf), .Y(d_in));
  sky130_fd_sc_hd__and2_1 gate0 (.A(a), .B(d_in), .X(y));
endmodule
