// ============================================================================
// wake_seq.sv                  wake-up sequencer after power-down
// ============================================================================

`timescale 1ns / 1ps

module wake_seq #(
  parameter int FAST_END   = 30,
  parameter int SETTLE_END = 80,
  parameter int READY_AT   = 82
) (
  input  logic clk,
  input  logic pd,
  input  logic bias_ok,
  output logic fast,
  output logic settle,
  output logic lat_en,
  output logic ready
);

  localparam logic [6:0] FULL         = 7'd127;
  localparam logic [6:0] FAST_COUNT   = 7'(FAST_END);
  localparam logic [6:0] SETTLE_COUNT = 7'(SETTLE_END);
  localparam logic [6:0] READY_COUNT  = 7'(READY_AT);

  logic       clock_enable;
  logic       gated_clk;
  logic       hold;
  logic [1:0] release_sync;
  logic       run;
  logic [6:0] count;
  logic [6:0] count_next;

  // Clock gate
  // In power-down clk stops at this latch and gate, so that no flop below
  // draws clock power. The latch is open only while clk is low, which keeps
  // gated_clk free of glitches. pd is asynchronous here, and a runt pulse
  // on its release can only reach the first synchroniser stage, because
  // every other flop is still held in reset.
  // The OpenROAD flow defines OPENROAD_CLKGATE and maps the gate onto the
  // library's integrated cell (sky130_fd_sc_hd__dlclkp), which is the same
  // latch and AND. Icarus and d_cosim simulate the latch below.
`ifdef OPENROAD_CLKGATE
  OPENROAD_CLKGATE clock_gate (
    .CK  (clk),
    .E   (~pd),
    .GCK (gated_clk)
  );
`else
  always_latch begin
    if (!clk) clock_enable = ~pd;
  end

  assign gated_clk = clk & clock_enable;
`endif

  // always_comb runs once at time zero, so a reset held from power-up is
  // seen as an edge in simulation, where the gated clock would not clear it.
  always_comb hold = pd | ~bias_ok;

  // Reset synchroniser
  // Asserted at once by hold, released on the second clock edge after hold
  // falls, so the counter never sees a reset edge close to a clock edge.
  always_ff @(posedge gated_clk or posedge hold) begin
    if (hold) release_sync <= 2'b00;
    else      release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  // Saturating counter
  assign count_next = (count == FULL) ? FULL : count + 7'd1;

  always_ff @(posedge gated_clk or negedge run) begin
    if (!run) count <= 7'd0;
    else      count <= count_next;
  end

  // Registered outputs
  // Each flop takes its value from count_next, so an output changes on the
  // same edge as the count reaches its step.
  always_ff @(posedge gated_clk or negedge run) begin
    if (!run) begin
      fast   <= 1'b1;
      settle <= 1'b1;
      lat_en <= 1'b0;
      ready  <= 1'b0;
    end else begin
      fast   <= count_next < FAST_COUNT;
      settle <= count_next < SETTLE_COUNT;
      lat_en <= count_next >= READY_COUNT;
      ready  <= count_next >= READY_COUNT;
    end
  end

endmodule
