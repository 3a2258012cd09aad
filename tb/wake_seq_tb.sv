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

  // Bias model
  localparam int unsigned SEED        = 32'd20261221;
  localparam real         BIAS_ON_MIN = 40.0;
  localparam real         BIAS_ON_MAX = 250.0;
  localparam real         BIAS_OFF    = 4.0;

  // Release of pd to the latch's first decision
  localparam real WAKE_LIMIT = 2000.0;

  // Check times
  // Stimulus moves on a 10 ps grid and the clock on a 10 ns grid. Every
  // check falls a few ps off both, so that no check races a change.
  localparam real EDGE_CHECK   = 1.003;
  localparam real CHANGE_CHECK = 0.054;
  localparam real SAMPLE_PHASE = 7.345;

  // pd edges, in ns after a rising clk edge
  localparam int PHASES = 8;

  real phase [PHASES] = '{0.1, 0.9, 2.5, 5.0, 9.9, 10.1, 15.0, 19.9};

  logic clk     = 1'b0;
  logic pd      = 1'b1;
  logic bias_ok = 1'b0;

  logic fast, settle, lat_en, ready;
  logic short_fast, short_settle, short_lat_en, short_ready;

  int failures = 0;
  int checks   = 0;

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

  // ==========================================================================
  // Clock
  // ==========================================================================

  // A stopped clock keeps its level, and restarts on the same 10 ns grid
  bit clock_running = 1'b1;

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else       @(negedge clk);
    #2.5;
    clock_running = 1'b0;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  // ==========================================================================
  // Error reporting
  // ==========================================================================

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %t: %s", $realtime, message);
  endtask

  // ==========================================================================
  // Bias model
  // ==========================================================================

  // bias_ok rises a drawn time after pd falls and drops BIAS_OFF after pd
  // rises, so a shorter pd pulse leaves it high. bias_fault pulls it low at
  // once, as a supply dip would, and its release is drawn like a wake-up.
  bit          bias_fault   = 1'b0;
  int unsigned seed         = SEED;
  int          bias_epoch   = 0;
  real         bias_next    = -1.0;
  real         bias_delay;
  real         bias_longest = 0.0;

  // 10 ps steps keep bias_ok on the stimulus grid
  function automatic real draw_bias_delay();
    int unsigned steps;
    steps = $urandom(seed) % 21001;
    return BIAS_ON_MIN + steps * (BIAS_ON_MAX - BIAS_ON_MIN) / 21000.0;
  endfunction

  task automatic bias_change(input int epoch, input real delay, input logic level);
    #(delay);
    if (epoch == bias_epoch) bias_ok = level;
  endtask

  always @(pd, bias_fault) begin
    bias_epoch++;
    if (bias_fault) begin
      bias_ok = 1'b0;
    end else if (pd) begin
      fork bias_change(bias_epoch, BIAS_OFF, 1'b0); join_none
    end else begin
      // A directed delay places bias_ok at a chosen clock phase
      if (bias_next >= 0.0) begin
        bias_delay = bias_next;
        bias_next  = -1.0;
      end else begin
        bias_delay = draw_bias_delay();
      end
      if (bias_delay > bias_longest) bias_longest = bias_delay;
      fork bias_change(bias_epoch, bias_delay, 1'b1); join_none
    end
  end

  // ==========================================================================
  // Reference model
  // ==========================================================================

  // Counts the clk edges seen with pd low and bias_ok high since the last
  // reset. The sequencer's count trails them by the synchroniser's stages.
  wire ref_hold  = pd | ~bias_ok;
  int  ref_edges = 0;

  function automatic int count_after(input int edges);
    if (edges <= SYNC_STAGES) return 0;
    return (edges - SYNC_STAGES > FULL) ? FULL : edges - SYNC_STAGES;
  endfunction

  function automatic int ref_count();
    return count_after(ref_edges);
  endfunction

  // ==========================================================================
  // Latch model
  // ==========================================================================

  // The latch decides on every edge of the macro's clock (clk and not pd)
  // while lat_en is high. Its decisions since the last reset are counted
  // from lat_en and from the reference.
  int  decisions       = 0;
  int  ref_decisions   = 0;
  int  short_decisions = 0;
  int  short_ref       = 0;
  real release_time    = 0.0;
  bit  timing_wake     = 1'b0;
  bit  awaiting_bit    = 1'b0;
  int  wakes           = 0;
  real wake_longest    = 0.0;

  always @(negedge pd) begin
    release_time = $realtime;
    awaiting_bit = 1'b1;
  end

  // One block for the latch and the reference, so that both read the values
  // from before the edge
  always @(posedge clk) begin
    if (lat_en === 1'b1 && !pd) begin
      decisions++;
      if (awaiting_bit && timing_wake) begin
        wakes++;
        if ($realtime - release_time > wake_longest) wake_longest = $realtime - release_time;
        if ($realtime - release_time > WAKE_LIMIT)
          fail($sformatf("first latch decision %.1f ns after release", $realtime - release_time));
      end
      awaiting_bit = 1'b0;
    end
    if (short_lat_en === 1'b1 && !pd) short_decisions++;
    if (ref_count() >= dut.READY_AT && !pd) ref_decisions++;
    if (ref_count() >= SHORT_READY && !pd)  short_ref++;
    if (!ref_hold && ref_edges < 4 * FULL) ref_edges++;
  end

  always @(posedge ref_hold) begin
    ref_edges       = 0;
    decisions       = 0;
    ref_decisions   = 0;
    short_decisions = 0;
    short_ref       = 0;
  end

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic expect_bit(input string name, input string where, input logic actual,
                            input logic expected);
    if ($isunknown(actual))
      fail($sformatf("%s is %b at %s", name, actual, where));
    else if (actual !== expected)
      fail($sformatf("%s is %b, expected %b at %s (count %0d)", name, actual, expected,
                     where, ref_count()));
  endtask

  task automatic check_outputs(input string where);
    int count;
    checks++;
    count = ref_count();
    expect_bit("fast",   where, fast,   count < dut.FAST_END);
    expect_bit("settle", where, settle, count < dut.SETTLE_END);
    expect_bit("lat_en", where, lat_en, count >= dut.READY_AT);
    expect_bit("ready",  where, ready,  count >= dut.READY_AT);
    expect_bit("short fast",   where, short_fast,   count < SHORT_FAST);
    expect_bit("short settle", where, short_settle, count < SHORT_SETTLE);
    expect_bit("short lat_en", where, short_lat_en, count >= SHORT_READY);
    expect_bit("short ready",  where, short_ready,  count >= SHORT_READY);
    if (dut.count !== 7'(count))
      fail($sformatf("count is %0d, expected %0d at %s", dut.count, count, where));
    if (decisions != ref_decisions || short_decisions != short_ref)
      fail($sformatf("latch made %0d and %0d decisions, expected %0d and %0d at %s",
                     decisions, short_decisions, ref_decisions, short_ref, where));
  endtask

  bit checking = 1'b0;

  always @(posedge clk) begin
    #(EDGE_CHECK);
    if (checking) check_outputs("clk edge");
  end

  always @(negedge clk) begin
    #(EDGE_CHECK);
    if (checking) check_outputs("clk fall");
  end

  always @(pd, bias_ok) begin
    fork
      begin
        #(CHANGE_CHECK);
        if (checking) check_outputs("input change");
      end
    join_none
  end

  // Also while the clock is stopped
  initial begin
    #(SAMPLE_PHASE);
    forever begin
      if (checking) check_outputs("sample");
      #(PERIOD);
    end
  end

  // Outputs change only on clk edges or in reset
  real last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;

  always @(posedge dut.gated_clk) begin
    if (pd) fail("the gated clock ran in power-down");
  end

  always @(fast, settle, lat_en, ready) begin
    if (checking && $realtime != last_edge && !ref_hold)
      fail("an output changed between clk edges outside reset");
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_pd_at(input logic level, input real phase);
    @(posedge clk);
    #(phase);
    pd = level;
  endtask

  // Waits for ready, at most the sequence's length and the longest bias delay
  task automatic wait_ready();
    int waited;
    waited = 0;
    while (ready !== 1'b1 && waited < dut.READY_AT + SYNC_STAGES + 20) begin
      @(posedge clk);
      waited++;
    end
    if (ready !== 1'b1) fail("ready never rose");
    edges(2);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Power-down with the clock running
    edges(2);
    checking = 1'b1;
    edges(8);

    // Wake-ups on drawn bias delays, with pd released and raised at every phase
    timing_wake = 1'b1;
    for (int i = 0; i < PHASES; i++) begin
      set_pd_at(1'b0, phase[i]);
      wait_ready();
      set_pd_at(1'b1, phase[(i + 3) % PHASES]);
      edges(4);
    end
    timing_wake = 1'b0;

    // bias_ok placed close to either side of a rising clk edge
    foreach (phase[i]) begin
      bias_next = 3 * PERIOD - phase[0] + phase[i];
      set_pd_at(1'b0, phase[0]);
      edges(dut.SETTLE_END / 4);
      set_pd_at(1'b1, phase[i]);
      edges(2);
    end

    // Short pd pulses while awake. A 2 ns pulse leaves bias_ok high, so the
    // count restarts from pd's release at that phase. 7 and 15 ns drop it.
    set_pd_at(1'b0, phase[2]);
    wait_ready();
    foreach (phase[i]) begin
      @(posedge clk);
      #(PERIOD + phase[i] - 2.0);
      pd = 1'b1;
      #2.0;
      pd = 1'b0;
      edges(SHORT_READY + SYNC_STAGES + 4);
      set_pd_at(1'b1, phase[i]);
      #(i % 2 == 0 ? 7.0 : 15.0);
      pd = 1'b0;
      edges(SHORT_READY + SYNC_STAGES + 16);
    end
    wait_ready();

    // bias_ok falling while awake, for 3 ns and for three cycles
    for (int i = 0; i < PHASES; i += 2) begin
      @(posedge clk);
      #(phase[i]);
      bias_fault = 1'b1;
      #(i % 4 == 0 ? 3.0 : 3 * PERIOD);
      bias_fault = 1'b0;
      edges(i < PHASES - 2 ? dut.FAST_END + 4 : dut.READY_AT + 8);
    end
    wait_ready();

    // Clock stopped while awake, low mid-sequence and high after ready
    set_pd_at(1'b1, phase[3]);
    edges(3);
    set_pd_at(1'b0, phase[3]);
    wait (bias_ok === 1'b1);
    edges(dut.SETTLE_END - 20);
    stop_clock(1'b0);
    #(10 * PERIOD);
    start_clock();
    wait_ready();
    stop_clock(1'b1);
    #(10 * PERIOD);
    start_clock();
    edges(4);

    // pd raised and released with the clock stopped
    stop_clock(1'b0);
    #(3 * PERIOD);
    pd = 1'b1;
    #(3 * PERIOD);
    pd = 1'b0;
    #(BIAS_ON_MAX + PERIOD);
    start_clock();
    wait_ready();

    // bias_ok dropping with the clock stopped
    stop_clock(1'b1);
    #(2 * PERIOD);
    bias_fault = 1'b1;
    #(2 * PERIOD);
    bias_fault = 1'b0;
    #(BIAS_ON_MAX + PERIOD);
    start_clock();
    wait_ready();

    // Clock stopped while asleep, low and high, bias_ok rising before it restarts
    for (int level = 0; level < 2; level++) begin
      set_pd_at(1'b1, phase[5]);
      edges(3);
      stop_clock(level[0]);
      #(2 * PERIOD);
      pd = 1'b0;
      #(BIAS_ON_MAX + 3 * PERIOD);
      start_clock();
      wait_ready();
    end

    // Saturation without wrap, then reset from it
    edges(2 * FULL);
    if (dut.count !== 7'(FULL)) fail($sformatf("count is %0d after saturation", dut.count));
    set_pd_at(1'b1, phase[4]);
    edges(4);

    checking = 1'b0;
    $display("%0d checks, %0d wake-ups from drawn bias delays up to %.2f ns", checks, wakes, bias_longest);
    $display("longest release to the first latch decision %.1f ns", wake_longest);
    if (wakes != PHASES) fail($sformatf("%0d timed wake-ups, expected %0d", wakes, PHASES));
    if (checks < 1000) fail($sformatf("only %0d checks ran", checks));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 10000);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
