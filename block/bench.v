// dalyx_block bench on the routed netlist

`timescale 1ns/1ps

module dalyx_block_bench;

  localparam real HALF_PERIOD = 5.0;
  localparam real SETTLE = 4.0;
  localparam CYCLES = 40;
`ifdef DALYX_DETFFC_1
  localparam STAGES = 6;
`else
  localparam STAGES = 4;
`endif

  reg clk = 1'b0;
  reg reset_n = 1'b0;
  wire q;

  dalyx_block dut (.clk(clk), .reset_n(reset_n), .q(q));

  // Tap every stage's output
  // The flow keeps the names of the hand-written instances, so the bench reads them inside the netlist.
  wire [STAGES-1:0] stage_q;

  assign stage_q[0] = dut.stage_detff_0.Q;
  assign stage_q[1] = dut.stage_detff_1.Q;
  assign stage_q[2] = dut.stage_detffp_0.Q;
  assign stage_q[3] = dut.stage_detffp_1.Q;
`ifdef DALYX_DETFFC_1
  assign stage_q[4] = dut.stage_detffc_0.Q;
  assign stage_q[5] = dut.stage_detffc_1.Q;
`endif

  function [8*16:1] stage_name(input integer index);
    case (index)
      0: stage_name = "stage_detff_0";
      1: stage_name = "stage_detff_1";
      2: stage_name = "stage_detffp_0";
      3: stage_name = "stage_detffp_1";
      4: stage_name = "stage_detffc_0";
      default: stage_name = "stage_detffc_1";
    endcase
  endfunction

  // Model the pattern and the shift register
  // Every stage takes the one before it on both clock edges, and the pattern moves on the rising edge.
  reg [3:0] pattern_model;
  reg [STAGES-1:0] stage_model = {STAGES{1'bx}};

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      pattern_model <= 4'b0000;
    else
      pattern_model <= {pattern_model[2:0], ~(pattern_model[3] ^ pattern_model[2])};

  always @(posedge clk or negedge clk)
    stage_model <= {stage_model[STAGES-2:0], pattern_model[3]};

  // Annotate the flow's delays
  // The kit's models have no delays of their own, and with none the pattern flip-flops would change
  // before the DET stages behind dalyx_clkinv_1 sample them.
  reg [8*512:1] sdf_file;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file))
      $fatal(1, "bench: FAIL no delays, give the flow's SDF with +sdf=FILE");
    $display("bench: annotating %0s", sdf_file);
    $sdf_annotate(sdf_file, dut);
  end

  // Drive the clock
  always #(HALF_PERIOD) clk = ~clk;

  // Compare every stage after every edge
  integer edges = 0;
  integer checks = 0;
  integer checks_rising = 0;
  integer checks_falling = 0;
  integer stage;
  integer toggles [0:STAGES-1];
  reg [STAGES-1:0] last_q;
  reg rising;

  initial
    for (stage = 0; stage < STAGES; stage = stage + 1)
      toggles[stage] = 0;

  always @(posedge clk or negedge clk) begin
    edges = edges + 1;
    rising = clk;
    #(SETTLE);
    for (stage = 0; stage < STAGES; stage = stage + 1) begin
      if (stage_model[stage] !== 1'bx) begin
        if (stage_q[stage] !== stage_model[stage]) begin
          $display("bench: FAIL %0s (stage %0d) after the %0s clock edge at %0.1f ns reads %b, the model expects %b",
                   stage_name(stage), stage, rising ? "rising" : "falling", $realtime - SETTLE, stage_q[stage], stage_model[stage]);
          $fatal(1, "bench: the shift register does not follow the model");
        end
        checks = checks + 1;
        if (rising)
          checks_rising = checks_rising + 1;
        else
          checks_falling = checks_falling + 1;
        if (last_q[stage] !== 1'bx && last_q[stage] !== stage_q[stage])
          toggles[stage] = toggles[stage] + 1;
      end
    end
    if (q !== stage_q[STAGES-1]) begin
      $display("bench: FAIL the output q reads %b against %b of the last stage", q, stage_q[STAGES-1]);
      $fatal(1, "bench: the output port does not follow the last stage");
    end
    last_q = stage_q;
  end

  // Run the sequence
  initial begin
    $display("bench: %0d stages, %0d clock cycles of %0.1f ns", STAGES, CYCLES, 2 * HALF_PERIOD);
    #(4 * HALF_PERIOD + HALF_PERIOD / 2);
    reset_n = 1'b1;
    $display("bench: reset released at %0.1f ns", $realtime);
    repeat (CYCLES) @(posedge clk);
    #(HALF_PERIOD / 2);
    for (stage = 0; stage < STAGES; stage = stage + 1) begin
      $display("bench: %0s toggled %0d times", stage_name(stage), toggles[stage]);
      if (toggles[stage] < 4)
        $fatal(1, "bench: FAIL %0s toggled only %0d times", stage_name(stage), toggles[stage]);
    end
    $display("bench: %0d edges, %0d comparisons (%0d after rising and %0d after falling edges)",
             edges, checks, checks_rising, checks_falling);
    $display("bench: PASS");
    $finish;
  end

endmodule
