// =============================================================================
// seq_reset.sv : unknown sequencer outputs after reset
// =============================================================================

`timescale 1ns / 10ps

module seq_reset;

  // ---------------------------------------------------------------------------
  // Cases and times
  // ---------------------------------------------------------------------------

  // Case bit 0 is the level of en at the release of rst_n. Bits 2 and 1 pick
  // bad low, high, rising or falling at BAD_CHANGE_NS.
  localparam int  CASES            = 8;
  localparam int  BAD_LOW          = 0;
  localparam int  BAD_HIGH         = 1;
  localparam int  BAD_RISING       = 2;
  localparam int  BAD_FALLING      = 3;

  // Rising clock edges are at 25 ns + k * 50 ns. The flops hold X until rst_n
  // falls, and every input change lands 2 ns or more away from an edge.
  localparam real PERIOD_NS        = 50.0;
  localparam real RESET_NS         = 10.0;
  localparam real LEVELS_NS        = 15.0;
  localparam real RELEASE_NS       = 262.0;
  localparam real EN_RISE_NS       = 412.0;
  localparam real BAD_CHANGE_NS    = 1012.0;

  // One sample of every output each 5 ns from 1 ns after the reset, 2.5 us in
  // all, which is 44 clock periods after the release
  localparam real SAMPLE_NS        = 5.0;
  localparam int  SAMPLES          = 500;
  localparam int  REPORT_LIMIT     = 20;
  localparam int  CLOCK_LIMIT      = 100;

  // ---------------------------------------------------------------------------
  // Devices under test
  // ---------------------------------------------------------------------------

  logic             clk   = 1'b0;
  logic             rst_n = 1'b1;
  logic [CASES-1:0] en    = '1;
  logic [CASES-1:0] bad   = '0;
  logic [4:0]       outputs [CASES];

  for (genvar index = 0; index < CASES; index++) begin : cases
    logic bias_en;
    logic amp_en;
    logic pass_en;
    logic pg_en;
    logic pg;

    assign outputs[index] = {bias_en, amp_en, pg_en, pass_en, pg};

    seq dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en[index]),
      .bad     (bad[index]),
      .bias_en (bias_en),
      .amp_en  (amp_en),
      .pass_en (pass_en),
      .pg_en   (pg_en),
      .pg      (pg)
    );
  end

  function automatic bit en_at_release(input int index);
    return index[0];
  endfunction

  function automatic int bad_mode(input int index);
    return index[2:1];
  endfunction

  function automatic string case_name(input int index);
    string bad_names [4] = '{"bad low", "bad high", "bad rising", "bad falling"};
    string en_names  [2] = '{"en low", "en high"};
    return $sformatf("%s at release, %s", en_names[en_at_release(index)],
                     bad_names[bad_mode(index)]);
  endfunction

  function automatic string output_name(input int bit_index);
    string names [5] = '{"pg", "pass_en", "pg_en", "amp_en", "bias_en"};
    return names[bit_index];
  endfunction

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------

  initial begin
    repeat (CLOCK_LIMIT) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
    $display("FAIL reset test: not finished within %0d clock periods", CLOCK_LIMIT);
    $fatal(1, "seq_reset did not reach its end");
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // en starts high and bad low in every case, so the fall of rst_n is the
  // edge that clears every flop. The case levels follow 5 ns later.
  initial begin
    #(RESET_NS);
    rst_n = 1'b0;

    #(LEVELS_NS - RESET_NS);
    for (int index = 0; index < CASES; index++) begin
      en[index]  = en_at_release(index);
      bad[index] = bad_mode(index) == BAD_HIGH || bad_mode(index) == BAD_FALLING;
    end

    #(RELEASE_NS - LEVELS_NS);
    rst_n = 1'b1;

    #(EN_RISE_NS - RELEASE_NS);
    en = '1;

    #(BAD_CHANGE_NS - EN_RISE_NS);
    for (int index = 0; index < CASES; index++) begin
      if (bad_mode(index) == BAD_RISING)
        bad[index] = 1'b1;
      else if (bad_mode(index) == BAD_FALLING)
        bad[index] = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Samples
  // ---------------------------------------------------------------------------

  int unknown_outputs = 0;

  initial begin
    logic level;

    #(RESET_NS + 1.0);
    repeat (SAMPLES) begin
      for (int index = 0; index < CASES; index++) begin
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
          level = outputs[index][bit_index];
          if (level !== 1'b0 && level !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
              $display("UNKNOWN %s: %s is %b at %0.2f ns", case_name(index),
                       output_name(bit_index), level, $realtime);
          end
        end
      end
      #(SAMPLE_NS);
    end

    if (unknown_outputs > REPORT_LIMIT)
      $display("UNKNOWN only the first %0d of %0d are listed", REPORT_LIMIT, unknown_outputs);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
