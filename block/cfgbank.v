// Configuration register bank
`default_nettype none
module cfgbank #(
  parameter WIDTH = 32,
  parameter LANE  = 8,
  parameter NSW   = 8,
  parameter NTAP  = 60,
  parameter ADDRW = (WIDTH / LANE > 1) ? $clog2(WIDTH / LANE) : 1
) (
  input  wire             clk,
  input  wire             we,
  input  wire [ADDRW-1:0] addr,
  input  wire [LANE-1:0]  wdata,
  output wire [WIDTH-1:0] cfg,
  input  wire             sleep,
  input  wire             save,
  input  wire             restore,
  output wire             sleep_ack
);
  localparam LANES = WIDTH / LANE;

  // write the addressed lane, hold the rest
  wire [WIDTH-1:0] d;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bits
      assign d[i] = (we && addr == i / LANE) ? wdata[i % LANE] : cfg[i];
      // rekeep cells are instantiated by name so that the netlist frozen after synthesis
      // holds them as written. rdfxtp_1 stands in for rdfrtp_1 on the lower half, and clk,
      // save and restore arrive unbuffered, until those cells are drawn.
      sky130_rk_sc_hd__rdfxtp_1 flop (
        .CLK(clk), .D(d[i]), .SAVE(save), .RESTORE(restore), .Q(cfg[i])
      );
    end
  endgenerate

  // chain the header switches
  // hdrsw_1 alone stands in for the sized mix of hdrsw_1 and hdrsw_4, and no aodecap_4 is
  // placed, until those cells are drawn.
  wire [NSW:0] chain;
  assign chain[0] = sleep;
  generate
    for (i = 0; i < NSW; i = i + 1) begin : sw
      sky130_rk_sc_hd__hdrsw_1 hdr (.SLEEP(chain[i]), .SLEEPOUT(chain[i + 1]));
    end

    // fill the floorplan's tap slots
    for (i = 0; i < NTAP; i = i + 1) begin : tap
      (* keep *) sky130_rk_sc_hd__aotap_1 cell ();
    end
  endgenerate
  assign sleep_ack = chain[NSW];
endmodule
`default_nettype wire
