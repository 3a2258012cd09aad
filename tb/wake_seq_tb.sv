// ============================================================================
// wake_seq_tb.sv               self-checking testbench of wake_seq
// ============================================================================

`timescale 1ns / 1ps

module wake_seq_tb;

  localparam real PERIOD      = 20.0;
  localparam int  SYNC_STAGES = 2;
  localparam int  FULL        = 127;

  // Short steps for the second instance
  localparam int SHORT_FAST   = 3;
  localparam int SHORT_SETTLE = 7;
  localparam int SHORT_READY  = 11;

  logic clk     = 1'b0;
  logic pd      = 1'b1;
  logic bias_ok = 1'b0;

  logic fast, settle, lat_en, ready;
  logic short_fast, short_settle, short_lat_en, short_ready;

  int failures = 0;
  int edge_count;

  wake_seq dut (
    .clk     (clk),
    .pd      (pd),
    .bias_ok (bias_ok),
    .fast    (fast),
    .settle  (settle),
    .lat_en  (lat_en),
    .ready   (ready)
  );

  wake_seq #(
    .FAST_END   (SHORT_FAST),
    .SETTLE_END (SHORT_SETTLE),
    .READY_AT   (SHORT_READY)
  ) short_dut (
    .clk     (clk),
    .pd      (pd),
    .bias_ok (bias_ok),
    .fast    (short_fast),
    .settle  (short_settle),
    .lat_en  (short_lat_en),
    .ready   (short_ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Error reporting
  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %t: %s", $realtime, message);
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic expected);
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b (edge %0d)", name, actual, expected, edge_count));
  endtask

  // Reference model
  function automatic int count_after(input int edges);
    if (edges <= SYNC_STAGES) return 0;
    return (edges - SYNC_STAGES > FULL) ? FULL : edges - SYNC_STAGES;
  endfunction

  task automatic expect_reset_values();
    expect_bit("fast",   fast,   1'b1);
    expect_bit("settle", settle, 1'b1);
    expect_bit("lat_en", lat_en, 1'b0);
    expect_bit("ready",  ready,  1'b0);
    expect_bit("short fast",   short_fast,   1'b1);
    expect_bit("short settle", short_settle, 1'b1);
    expect_bit("short lat_en", short_lat_en, 1'b0);
    expect_bit("short ready",  short_ready,  1'b0);
  endtask

  task automatic expect_at_count(input int count);
    expect_bit("fast",   fast,   count < dut.FAST_END);
    expect_bit("settle", settle, count < dut.SETTLE_END);
    expect_bit("lat_en", lat_en, count >= dut.READY_AT);
    expect_bit("ready",  ready,  count >= dut.READY_AT);
    expect_bit("short fast",   short_fast,   count < SHORT_FAST);
    expect_bit("short settle", short_settle, count < SHORT_SETTLE);
    expect_bit("short lat_en", short_lat_en, count >= SHORT_READY);
    expect_bit("short ready",  short_ready,  count >= SHORT_READY);
    if (dut.count !== 7'(count))
      fail($sformatf("count is %0d, expected %0d (edge %0d)", dut.count, count, edge_count));
  endtask

  // Sequence check
  // Called between two clk edges just after the later of pd falling and
  // bias_ok rising. Every edge is checked 1 ns after it.
  task automatic run_sequence(input int edges);
    expect_reset_values();
    for (edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #1;
      expect_at_count(count_after(edge_count));
    end
  endtask

  // Hold in reset for some edges
  task automatic hold_edges(input int edges);
    repeat (edges) begin
      @(posedge clk);
      #1;
      expect_reset_values();
      if (dut.count !== 7'd0) fail($sformatf("count is %0d in reset", dut.count));
    end
  endtask

  // Output changes only on clk edges or in reset
  realtime last_edge = -1.0;
  bit      watching  = 1'b0;

  always @(posedge clk) last_edge = $realtime;

  always @(posedge dut.gated_clk) begin
    if (pd) fail("the gated clock ran in power-down");
  end

  always @(fast, settle, lat_en, ready) begin
    if (watching && $realtime != last_edge && !(pd || !bias_ok))
      fail("an output changed between clk edges outside reset");
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-down with the bias off
    #(PERIOD * 2.25);
    watching = 1'b1;
    hold_edges(10);

    // pd released first, sequence counts from bias_ok
    @(negedge clk);
    pd = 1'b0;
    hold_edges(8);
    @(negedge clk);
    #3;
    bias_ok = 1'b1;
    run_sequence(dut.READY_AT + SYNC_STAGES + 4);

    // pd pulse mid-sequence
    @(negedge clk);
    pd = 1'b1;
    #3;
    run_sequence(0);
    hold_edges(3);
    @(negedge clk);
    pd = 1'b0;
    run_sequence(dut.SETTLE_END - 10);

    // bias_ok drop mid-sequence
    @(posedge clk);
    #4;
    bias_ok = 1'b0;
    #1;
    run_sequence(0);
    hold_edges(5);

    // bias_ok back first, sequence counts from pd
    @(negedge clk);
    pd = 1'b1;
    #2;
    bias_ok = 1'b1;
    hold_edges(6);
    @(negedge clk);
    pd = 1'b0;
    run_sequence(dut.FAST_END + 5);

    // Short pd pulse between two edges, then saturation without wrap
    @(posedge clk);
    #3;
    pd = 1'b1;
    #2;
    pd = 1'b0;
    #0.5;
    run_sequence(FULL + SYNC_STAGES + 2 * FULL);
    if (dut.count !== 7'd127) fail($sformatf("count is %0d after saturation", dut.count));

    // Reset from saturation
    @(negedge clk);
    bias_ok = 1'b0;
    #1;
    run_sequence(0);
    hold_edges(2);

    watching = 1'b0;
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 2000);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
