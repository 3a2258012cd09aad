// ============================================================================
// wake_seq_reset_tb.sv         unknown outputs of wake_seq after reset
// ============================================================================

`timescale 1ns / 1ps

module wake_seq_reset_tb;

  localparam real PERIOD     = 20.0;
  localparam int  BIAS_DELAY = 40;
  localparam int  PD_DELAY   = 60;

  // Supply ramp with pd tied low, and a second part held in power-down
  logic clk     = 1'b0;
  logic pd      = 1'b0;
  logic pd_held = 1'b1;
  logic bias_ok = 1'b0;

  logic fast, settle, lat_en, ready;
  logic held_fast, held_settle, held_lat_en, held_ready;

  int  unknown_outputs = 0;
  bit  checking        = 1'b0;

  wake_seq dut (
    .clk     (clk),
    .pd      (pd),
    .bias_ok (bias_ok),
    .fast    (fast),
    .settle  (settle),
    .lat_en  (lat_en),
    .ready   (ready)
  );

  wake_seq held_dut (
    .clk     (clk),
    .pd      (pd_held),
    .bias_ok (bias_ok),
    .fast    (held_fast),
    .settle  (held_settle),
    .lat_en  (held_lat_en),
    .ready   (held_ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Unknown count
  task automatic sample(input string where);
    logic [7:0] outputs;
    int         unknown;
    outputs = {fast, settle, lat_en, ready, held_fast, held_settle, held_lat_en, held_ready};
    unknown = 0;
    for (int i = 0; i < 8; i++) unknown += $isunknown(outputs[i]);
    if (checking && unknown > 0) begin
      if (unknown_outputs < 20)
        $display("UNKNOWN at %t (%s): outputs %b, held part %b",
                 $realtime, where, outputs[7:4], outputs[3:0]);
      unknown_outputs += unknown;
    end
  endtask

  always @(posedge clk) begin
    #1;
    sample("after clk rise");
  end

  always @(negedge clk) sample("clk fall");

  always @(fast, settle, lat_en, ready, held_fast, held_settle, held_lat_en, held_ready) begin
    #0;
    sample("output change");
  end

  // Assert one reset on both parts, then check at once and over some edges
  task automatic pulse_reset(input bit use_pd, input int edges);
    @(negedge clk);
    #3;
    if (use_pd) {pd, pd_held} = 2'b11;
    else        bias_ok = 1'b0;
    #1;
    sample("reset asserted");
    repeat (edges) @(posedge clk);
    @(negedge clk);
    #2;
    if (use_pd) {pd, pd_held} = 2'b00;
    else        bias_ok = 1'b1;
    #1;
    sample("reset released");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Bias off from time zero
    // bias_ok low is a reset too, so checking starts just after the first
    // clk edge rather than three edges after bias_ok rises.
    @(posedge clk);
    #1;
    checking = 1'b1;
    sample("first clk edge");
    repeat (BIAS_DELAY - 1) @(posedge clk);
    #4;
    bias_ok = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    sample("three edges after bias_ok");

    // Held part leaves power-down later
    repeat (PD_DELAY - BIAS_DELAY - 3) @(posedge clk);
    #7;
    pd_held = 1'b0;

    // Through the sequence into saturation
    repeat (140) @(posedge clk);

    // pd pulse, bias_ok drop, short pd pulse
    pulse_reset(1'b1, 4);
    repeat (70) @(posedge clk);
    pulse_reset(1'b0, 4);
    repeat (70) @(posedge clk);
    @(posedge clk);
    #5;
    {pd, pd_held} = 2'b11;
    #1;
    sample("short pd pulse");
    {pd, pd_held} = 2'b00;
    repeat (70) @(posedge clk);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
