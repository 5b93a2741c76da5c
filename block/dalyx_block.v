// dalyx DET shift register block

module dalyx_block (
  input  wire clk,
  input  wire reset_n,
  output wire q
);

  // Make the pattern
  // XNOR feedback keeps the reset state 0000 on the 15-state cycle.
  reg [3:0] pattern;

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      pattern <= 4'b0000;
    else
      pattern <= {pattern[2:0], ~(pattern[3] ^ pattern[2])};

  // Invert the clock for the DET stages
  wire det_clk;

  dalyx_clkinv_1 clock_inverter (.A(clk), .Y(det_clk));

  // Shift through dalyx_detff_1
  wire [1:0] detff_q;

  dalyx_detff_1 stage_detff_0 (.D(pattern[3]), .CLK(det_clk), .Q(detff_q[0]));
  dalyx_detff_1 stage_detff_1 (.D(detff_q[0]), .CLK(det_clk), .Q(detff_q[1]));

  // Shift through dalyx_detffp_1
  wire [1:0] detffp_q;

  dalyx_detffp_1 stage_detffp_0 (.D(detff_q[1]), .CLK(det_clk), .Q(detffp_q[0]));
  dalyx_detffp_1 stage_detffp_1 (.D(detffp_q[0]), .CLK(det_clk), .Q(detffp_q[1]));

  // Shift through dalyx_detffc_1
  // The Makefile defines DALYX_DETFFC_1 once the cell is in BLOCK_CELLS.
`ifdef DALYX_DETFFC_1
  wire [1:0] detffc_q;

  dalyx_detffc_1 stage_detffc_0 (.D(detffp_q[1]), .CLK(det_clk), .Q(detffc_q[0]));
  dalyx_detffc_1 stage_detffc_1 (.D(detffc_q[0]), .CLK(det_clk), .Q(detffc_q[1]));

  assign q = detffc_q[1];
`else
  assign q = detffp_q[1];
`endif

endmodule
