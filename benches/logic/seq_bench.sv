// =============================================================================
// seq_bench.sv : self-checking sequencer bench with the analog side
// =============================================================================

`timescale 1ns / 10ps

module seq_bench;

  // ---------------------------------------------------------------------------
  // Expected timing
  // ---------------------------------------------------------------------------

  // Steps in rising clock edges, counted from the rise of en or rst_n
  localparam int  BIAS_EDGE       = 2;
  localparam int  AMP_EDGE        = 6;
  localparam int  PASS_EDGE       = 10;

  // VOUT passes the rising trip 469 ns after pass_en and bad falls 235 ns
  // later, 4 ns after edge 24. pg rises on the fifth edge after that, edge 29.
  localparam int  PG_EDGE         = 29;
  localparam int  GOOD_EDGES      = 5;
  localparam real PG_LATE_NS      = 250.0;
  localparam real GATE_DELAY_NS   = 0.1;
  localparam real DEGLITCH_NS     = 235.0;

  localparam real PERIOD_NS       = 50.0;
  localparam int  SEQUENCE_EDGES  = 34;
  localparam int  DISCHARGE_EDGES = 40;
  localparam real DISCHARGED_V    = 0.01;
  localparam real DROOP_V         = 1.0;

  // The run takes about 2000 periods, so this only ends a hung run
  localparam int  CLOCK_LIMIT     = 6000;

  // ---------------------------------------------------------------------------
  // Device under test and analog side
  // ---------------------------------------------------------------------------

  logic clk             = 1'b0;
  logic clock_running   = 1'b1;
  logic rst_n           = 1'b1;
  logic en              = 1'b1;
  logic vin_present     = 1'b1;
  logic vout_held       = 1'b0;
  real  vout_hold_level = 0.0;
  logic bad_forced      = 1'b0;
  logic bad_force_level = 1'b1;

  logic model_bad;
  logic bad;
  real  vout;

  logic bias_en;
  logic amp_en;
  logic pass_en;
  logic pg_en;
  logic pg;

  logic [4:0] outputs;

  assign outputs = {bias_en, amp_en, pg_en, pass_en, pg};

  // The hold tests drive bad directly, because the comparator's deglitch
  // swallows any good shorter than 235 ns before it reaches the sequencer.
  assign bad = bad_forced ? bad_force_level : model_bad;

  seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .bad     (bad),
    .bias_en (bias_en),
    .amp_en  (amp_en),
    .pass_en (pass_en),
    .pg_en   (pg_en),
    .pg      (pg)
  );

  seq_analog analog (
    .pass_en         (pass_en),
    .vin_present     (vin_present),
    .vout_held       (vout_held),
    .vout_hold_level (vout_hold_level),
    .vout            (vout),
    .bad             (model_bad)
  );

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------

  // Rising edges at 25 ns + k * 50 ns while clock_running is high
  initial begin
    repeat (CLOCK_LIMIT) begin
      #(PERIOD_NS / 2) clk = clock_running;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
    $display("FAIL bench: not finished within %0d clock periods", CLOCK_LIMIT);
    $fatal(1, "seq_bench did not reach its end");
  end

  // ---------------------------------------------------------------------------
  // Edge and transition records
  // ---------------------------------------------------------------------------

  int  edges                = 0;
  int  edges_after_bad_fall = 0;
  int  pg_rise_edge         = -1;
  int  bad_rises            = 0;
  int  bad_falls            = 0;
  int  pg_rises             = 0;
  int  pg_falls             = 0;
  real bad_rise_time        = -1.0;
  real bad_fall_time        = -1.0;
  real pg_rise_time         = -1.0;
  real pg_fall_time         = -1.0;

  always @(posedge clk) begin
    edges++;
    edges_after_bad_fall++;
  end

  always @(posedge bad) begin
    bad_rises++;
    bad_rise_time = $realtime;
  end

  always @(negedge bad) begin
    bad_falls++;
    bad_fall_time        = $realtime;
    edges_after_bad_fall = 0;
  end

  always @(posedge pg) begin
    pg_rises++;
    pg_rise_time = $realtime;
    pg_rise_edge = edges_after_bad_fall;
  end

  always @(negedge pg) begin
    pg_falls++;
    pg_fall_time = $realtime;
  end

  task automatic clear_records();
    pg_rise_edge  = -1;
    bad_rises     = 0;
    bad_falls     = 0;
    pg_rises      = 0;
    pg_falls      = 0;
    bad_rise_time = -1.0;
    bad_fall_time = -1.0;
    pg_rise_time  = -1.0;
    pg_fall_time  = -1.0;
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic check(input string name, input bit passed, input string seen);
    checks++;
    if (!passed) begin
      failures++;
      if (seen == "")
        $display("FAIL %s, at %0.2f ns", name, $realtime);
      else
        $display("FAIL %s, seen %s, at %0.2f ns", name, seen, $realtime);
    end
  endtask

  task automatic check_outputs(input string name, input logic [4:0] expected);
    check(name, outputs === expected,
          $sformatf("bias_en amp_en pg_en pass_en pg %b against %b", outputs, expected));
  endtask

  // pg must rise once, on the fifth edge after bad falls and within 250 ns
  task automatic check_power_good_edge(input string name);
    check($sformatf("%s: pg rises once, on edge %0d after bad falls", name, GOOD_EDGES),
          pg_rises == 1 && pg_rise_edge == GOOD_EDGES,
          $sformatf("%0d rises, the last on edge %0d", pg_rises, pg_rise_edge));
  endtask

  task automatic check_power_good_late(input string name, input string from_name,
                                       input real from_time);
    check($sformatf("%s: pg rises at most %0.0f ns after %s", name, PG_LATE_NS, from_name),
          pg_rises == 1 && from_time >= 0.0 && pg_rise_time - from_time <= PG_LATE_NS,
          $sformatf("%s at %0.2f ns, pg rise at %0.2f ns", from_name, from_time, pg_rise_time));
  endtask

  task automatic check_power_good(input string name);
    check_power_good_edge(name);
    check_power_good_late(name, "the fall of bad", bad_fall_time);
  endtask

  // pg must fall once, no later than a gate delay after bad rises
  task automatic check_power_good_clear(input string name);
    check($sformatf("%s: pg falls within %0.1f ns of the rise of bad", name, GATE_DELAY_NS),
          bad_rises == 1 && pg_falls == 1 && pg_fall_time >= bad_rise_time
            && pg_fall_time - bad_rise_time <= GATE_DELAY_NS,
          $sformatf("%0d rises of bad, the last at %0.2f ns, %0d falls of pg, the last at %0.2f ns",
                    bad_rises, bad_rise_time, pg_falls, pg_fall_time));
  endtask

  // ---------------------------------------------------------------------------
  // Sections
  // ---------------------------------------------------------------------------

  localparam int SECTIONS = 6;

  string section_names [SECTIONS] = '{"wake", "en drop", "reset", "short good", "bad rise",
                                      "vin absent"};
  bit    section_done  [SECTIONS];

  task automatic finish_section(input int index, input int first_check);
    section_done[index] = checks > first_check;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence steps
  // ---------------------------------------------------------------------------

  function automatic logic [4:0] sequence_outputs(input int edge_count, input bit pg_allowed);
    return {edge_count >= BIAS_EDGE, edge_count >= AMP_EDGE, edge_count >= AMP_EDGE,
            edge_count >= PASS_EDGE, pg_allowed && edge_count >= PG_EDGE};
  endfunction

  // Raise en, or rst_n with en high, 5 ns after a clock edge
  task automatic start_sequence(input bit by_reset);
    @(posedge clk);
    #5;
    if (by_reset)
      rst_n = 1'b1;
    else
      en = 1'b1;
    edges = 0;
    clear_records();
  endtask

  task automatic stop_sequence(input bit by_reset);
    if (by_reset)
      rst_n = 1'b0;
    else
      en = 1'b0;
  endtask

  // Every output 1 ns after each edge, up to last_edge from the start
  task automatic follow_sequence(input string name, input int last_edge, input bit pg_allowed);
    repeat (last_edge - edges) begin
      @(posedge clk);
      #1;
      check_outputs($sformatf("%s, edge %0d", name, edges), sequence_outputs(edges, pg_allowed));
    end
  endtask

  task automatic follow_low(input string name, input int count);
    edges = 0;
    repeat (count) begin
      @(posedge clk);
      #1;
      check_outputs($sformatf("%s, edge %0d", name, edges), 5'b00000);
    end
  endtask

  // Drop en or rst_n phase_ns after edge at_edge, then restart and settle
  task automatic interrupt(input string name, input bit by_reset, input int at_edge,
                           input real phase_ns);
    start_sequence(by_reset);
    follow_sequence($sformatf("%s, before", name), at_edge, 1'b1);
    #(phase_ns - 1.0);
    stop_sequence(by_reset);
    #(GATE_DELAY_NS);
    check_outputs($sformatf("%s %0.0f ns after edge %0d: outputs low at once", name, phase_ns,
                            at_edge), 5'b00000);

    follow_low($sformatf("%s, held", name), DISCHARGE_EDGES);
    check($sformatf("%s: VOUT under %0.0f mV and bad high before the restart", name,
                    DISCHARGED_V * 1e3),
          vout < DISCHARGED_V && bad === 1'b1, $sformatf("VOUT %0.4f V, bad %b", vout, bad));

    start_sequence(by_reset);
    follow_sequence($sformatf("%s, restarted", name), SEQUENCE_EDGES, 1'b1);
    check_power_good($sformatf("%s, restarted", name));

    stop_sequence(by_reset);
    follow_low($sformatf("%s, settling", name), DISCHARGE_EDGES);
  endtask

  // bad forced low for length_ns from phase_ns after an edge, with pass_en high
  task automatic good_pulse(input real length_ns, input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    bad_force_level = 1'b0;
    #(length_ns);
    bad_force_level = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Wake sequence
  // ---------------------------------------------------------------------------

  task automatic test_wake();
    int first_check = checks;

    #10 rst_n = 1'b0;
    #2  en    = 1'b0;
    #1  check_outputs("power-on reset: outputs low", 5'b00000);

    // rst_n released with en low
    @(posedge clk);
    #20 rst_n = 1'b1;
    follow_low("reset released with en low", 4);

    start_sequence(1'b0);
    follow_sequence("wake", SEQUENCE_EDGES, 1'b1);
    check("wake: bad falls once", bad_falls == 1, $sformatf("%0d falls", bad_falls));
    check_power_good("wake");

    stop_sequence(1'b0);
    follow_low("wake, settling", DISCHARGE_EDGES);
    finish_section(0, first_check);
  endtask

  // ---------------------------------------------------------------------------
  // en dropped in each state
  // ---------------------------------------------------------------------------

  task automatic test_en_drop();
    int first_check = checks;

    interrupt("en drop in bias only",                        1'b0,  3, 20.0);
    interrupt("en drop with amp_en and pg_en",               1'b0,  7,  1.0);
    interrupt("en drop with pass_en before bad falls",       1'b0, 12, 49.0);
    interrupt("en drop with pass_en while good synchronises", 1'b0, 26, 30.0);
    interrupt("en drop after pg",                            1'b0, 31, 10.0);
    finish_section(1, first_check);
  endtask

  // ---------------------------------------------------------------------------
  // rst_n asserted at several points
  // ---------------------------------------------------------------------------

  task automatic test_reset();
    int first_check = checks;

    @(posedge clk);
    #10 rst_n = 1'b0;
    #1  en    = 1'b1;
    follow_low("reset with en high, settling", 4);

    interrupt("rst_n in the enable synchroniser",            1'b1,  1, 20.0);
    interrupt("rst_n in bias only",                          1'b1,  4,  1.0);
    interrupt("rst_n with amp_en and pg_en",                 1'b1,  8, 49.0);
    interrupt("rst_n with pass_en before bad falls",         1'b1, 20, 25.0);
    interrupt("rst_n with pass_en while good synchronises",  1'b1, 27, 12.0);
    interrupt("rst_n after pg",                              1'b1, 33, 45.0);

    @(posedge clk);
    #10 en    = 1'b0;
    #1  rst_n = 1'b1;
    follow_low("reset released with en low, settling", 4);
    finish_section(2, first_check);
  endtask

  // ---------------------------------------------------------------------------
  // Good shorter than the hold
  // ---------------------------------------------------------------------------

  // A good pulse of 199 ns from 49.5 ns after an edge spans four edges, the
  // most that a good under four periods can span. The last pulse is 210 ns
  // from the same phase, spans five edges and must reach pg.
  localparam int  GOOD_LENGTHS = 5;
  localparam int  GOOD_PHASES  = 3;
  localparam real LONG_GOOD_NS = 210.0;

  real good_lengths_ns [GOOD_LENGTHS] = '{10.0, 50.0, 100.0, 150.0, 199.0};
  real good_phases_ns  [GOOD_PHASES]  = '{0.5, 24.5, 49.5};

  task automatic test_short_good();
    int    first_check = checks;
    string name;

    bad_force_level = 1'b1;
    bad_forced      = 1'b1;
    start_sequence(1'b0);
    follow_sequence("short good, bad held high", PASS_EDGE + 2, 1'b0);

    for (int length = 0; length < GOOD_LENGTHS; length++) begin
      for (int phase = 0; phase < GOOD_PHASES; phase++) begin
        name = $sformatf("short good of %0.1f ns from %0.1f ns after an edge",
                         good_lengths_ns[length], good_phases_ns[phase]);
        clear_records();
        good_pulse(good_lengths_ns[length], good_phases_ns[phase]);
        repeat (2) @(posedge clk);
        #1;
        check($sformatf("%s: pg stays low", name), pg_rises == 0 && pg === 1'b0,
              $sformatf("%0d rises of pg", pg_rises));
      end
    end

    name = $sformatf("good of %0.1f ns from 49.5 ns after an edge", LONG_GOOD_NS);
    clear_records();
    good_pulse(LONG_GOOD_NS, 49.5);
    #(GATE_DELAY_NS);
    check_power_good(name);
    check_power_good_clear(name);
    check_outputs($sformatf("%s, after its end", name), 5'b11110);

    stop_sequence(1'b0);
    follow_low("short good, settling", DISCHARGE_EDGES);
    bad_forced = 1'b0;
    finish_section(3, first_check);
  endtask

  // ---------------------------------------------------------------------------
  // Rise of bad while pg is high
  // ---------------------------------------------------------------------------

  // VOUT is held at 1.0 V, under the falling trip, and bad rises after the
  // deglitch. Released, it ramps back from 1.0 V and bad falls again.
  task automatic test_bad_rise();
    int  first_check = checks;
    int  edges_at_stop;
    real restart_time;

    start_sequence(1'b0);
    follow_sequence("bad rise, wake", SEQUENCE_EDGES, 1'b1);

    // Clock running
    @(posedge clk);
    #10;
    clear_records();
    vout_hold_level = DROOP_V;
    vout_held       = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    check_power_good_clear("bad rise, clock running");
    check_outputs("bad rise, clock running, after the droop", 5'b11110);

    clear_records();
    vout_held = 1'b0;
    repeat (16) @(posedge clk);
    #1;
    check_power_good("bad rise, clock running, recovery");
    check_outputs("bad rise, clock running, after recovery", 5'b11111);

    // Clock stopped
    @(posedge clk);
    #10;
    clock_running = 1'b0;
    #100;
    edges_at_stop = edges;
    clear_records();
    vout_held = 1'b1;
    #400;
    check_power_good_clear("bad rise, clock stopped");
    check_outputs("bad rise, clock stopped, after the droop", 5'b11110);

    vout_held = 1'b0;
    #500;
    check("bad rise, clock stopped: bad falls and pg stays low without the clock",
          bad_falls == 1 && pg_rises == 0 && pg === 1'b0,
          $sformatf("%0d falls of bad, %0d rises of pg", bad_falls, pg_rises));
    check("bad rise, clock stopped: no clock edge while stopped", edges == edges_at_stop,
          $sformatf("%0d edges", edges - edges_at_stop));

    // With the clock stopped, the hold counts edges from the restart
    clock_running = 1'b1;
    restart_time  = $realtime;
    repeat (8) @(posedge clk);
    #1;
    check_power_good_edge("bad rise, clock restarted");
    check_power_good_late("bad rise, clock restarted", "the restart", restart_time);
    check_outputs("bad rise, clock restarted", 5'b11111);

    stop_sequence(1'b0);
    follow_low("bad rise, settling", DISCHARGE_EDGES);
    finish_section(4, first_check);
  endtask

  // ---------------------------------------------------------------------------
  // VIN absent
  // ---------------------------------------------------------------------------

  localparam int VIN_ABSENT_EDGES = 60;
  localparam int VIN_RETURN_EDGES = 30;

  task automatic test_vin_absent();
    int  first_check = checks;
    real vin_change_time;

    @(posedge clk);
    #10;
    vin_present = 1'b0;
    #(GATE_DELAY_NS);
    check("vin absent: bad high at once", bad === 1'b1, $sformatf("bad %b", bad));

    start_sequence(1'b0);
    follow_sequence("vin absent", VIN_ABSENT_EDGES, 1'b0);
    check($sformatf("vin absent: bad held high through %0d edges", VIN_ABSENT_EDGES),
          bad_falls == 0 && bad === 1'b1, $sformatf("%0d falls of bad", bad_falls));

    // VIN returns with pass_en high
    @(posedge clk);
    #12;
    vin_present     = 1'b1;
    vin_change_time = $realtime;
    repeat (VIN_RETURN_EDGES) @(posedge clk);
    #1;
    check($sformatf("vin returned: bad held at least %0.0f ns", DEGLITCH_NS),
          bad_falls == 1 && bad_fall_time - vin_change_time >= DEGLITCH_NS,
          $sformatf("%0d falls of bad, the last at %0.2f ns", bad_falls, bad_fall_time));
    check_power_good("vin returned");
    check_outputs("vin returned", 5'b11111);

    // VIN lost with pg high
    @(posedge clk);
    #30;
    clear_records();
    vin_present     = 1'b0;
    vin_change_time = $realtime;
    #(GATE_DELAY_NS);
    check("vin lost: bad rises at once", bad_rises == 1 && bad_rise_time == vin_change_time,
          $sformatf("%0d rises of bad, the last at %0.2f ns", bad_rises, bad_rise_time));
    check_power_good_clear("vin lost");

    follow_sequence("vin lost", edges + VIN_RETURN_EDGES, 1'b0);
    check("vin lost: pg stays low", pg_rises == 0, $sformatf("%0d rises of pg", pg_rises));

    @(posedge clk);
    #12;
    clear_records();
    vin_present = 1'b1;
    repeat (VIN_RETURN_EDGES) @(posedge clk);
    #1;
    check_power_good("vin lost and returned");
    check_outputs("vin lost and returned", 5'b11111);

    stop_sequence(1'b0);
    follow_low("vin absent, settling", DISCHARGE_EDGES);
    finish_section(5, first_check);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    bit complete;

    test_wake();
    test_en_drop();
    test_reset();
    test_short_good();
    test_bad_rise();
    test_vin_absent();

    complete = 1'b1;
    foreach (section_done[index]) begin
      if (!section_done[index]) begin
        $display("FAIL bench: section %s did not run", section_names[index]);
        complete = 1'b0;
      end
    end
    if (!complete)
      $fatal(1, "seq_bench did not run every section");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
