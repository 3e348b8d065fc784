// =============================================================================
// seq.sv : power-up sequencer on the always-on logic supply
// =============================================================================

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic bad,
  output logic bias_en,
  output logic amp_en,
  output logic pass_en,
  output logic pg_en,
  output logic pg
);

  // ---------------------------------------------------------------------------
  // Asynchronous clears
  // ---------------------------------------------------------------------------

  // Rising en releases every flop on clear_n at once, at any point of the
  // clock. Only the enable synchroniser sees a change of state there, because
  // the other flops hold their cleared value until en_sync rises.
  logic clear_n;
  logic good_clear_n;

  assign clear_n      = rst_n & en;
  assign good_clear_n = rst_n & ~bad;

  // ---------------------------------------------------------------------------
  // Enable synchroniser
  // ---------------------------------------------------------------------------

  logic en_meta;
  logic en_sync;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  assign bias_en = en_sync;

  // ---------------------------------------------------------------------------
  // Step timer
  // ---------------------------------------------------------------------------

  // Four periods of the 20 MHz clock, 200 ns a step
  localparam int STEP_EDGES  = 4;
  localparam int COUNT_WIDTH = $clog2(STEP_EDGES);

  logic [COUNT_WIDTH-1:0] count;
  logic                   step_done;

  assign step_done = en_sync && count == COUNT_WIDTH'(STEP_EDGES - 1);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      count <= '0;
    else if (en_sync && !pass_en)
      count <= step_done ? '0 : count + 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Step outputs
  // ---------------------------------------------------------------------------

  // amp_en and pg_en are the same function. Both flops carry keep, or Yosys
  // merges them and the netlist joins the two ports with a 0 V source.
  (* keep *)
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      amp_en <= 1'b0;
    else if (step_done)
      amp_en <= 1'b1;
  end

  (* keep *)
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      pg_en <= 1'b0;
    else if (step_done)
      pg_en <= 1'b1;
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      pass_en <= 1'b0;
    else if (step_done && amp_en)
      pass_en <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Power good
  // ---------------------------------------------------------------------------

  // bad is not related to clk. Its rise clears the whole chain through the
  // reset pins, so pg falls with the clock stopped. After its fall, good must
  // be found at five successive edges, two in the synchroniser and three more,
  // so pg rises only once good has held for at least four periods (200 ns),
  // and at most 250 ns after bad falls. A shorter good never reaches pg.
  localparam int SYNC_EDGES = 2;
  localparam int HOLD_EDGES = 3;
  localparam int GOOD_EDGES = SYNC_EDGES + HOLD_EDGES;

  logic [GOOD_EDGES-1:0] good_history;

  always_ff @(posedge clk or negedge good_clear_n) begin
    if (!good_clear_n)
      good_history <= '0;
    else
      good_history <= {good_history[GOOD_EDGES-2:0], 1'b1};
  end

  assign pg = good_history[GOOD_EDGES-1] & pass_en;

endmodule
