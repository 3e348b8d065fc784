// =============================================================================
// seq_analog.sv : behavioural output, comparator and deglitch for seq
// =============================================================================

`timescale 1ns / 10ps

module seq_analog #(
  parameter real STEP_NS       = 0.5,
  parameter real RAMP_V_PER_NS = 2.4e-3,
  parameter real VOUT_FINAL    = 1.20,
  parameter real DECAY_NS      = 100.0,
  parameter real TRIP_FALLING  = 1.106,
  parameter real TRIP_RISING   = 1.126,
  parameter real DEGLITCH_NS   = 235.0
) (
  input  logic pass_en,
  input  logic vin_present,
  input  logic vout_held,
  input  real  vout_hold_level,
  output real  vout,
  output logic bad
);

  localparam int DEGLITCH_STEPS = $rtoi(DEGLITCH_NS / STEP_NS + 0.5);

  logic below_trip     = 1'b1;
  logic bad_deglitched = 1'b1;
  int   disagree_steps = 0;

  // A VIN-domain 0 reads as bad, so a missing VIN holds bad without delay
  assign bad = bad_deglitched | ~vin_present;

  // ---------------------------------------------------------------------------
  // Time steps
  // ---------------------------------------------------------------------------

  // The steps sit a quarter step off the whole nanosecond, so bad never
  // changes in the same time slot as a clock edge or a bench input.
  initial begin
    vout = 0.0;
    #(STEP_NS / 2);
    forever begin
      step_output();
      step_comparator();
      #(STEP_NS);
    end
  end

  // ---------------------------------------------------------------------------
  // Output voltage
  // ---------------------------------------------------------------------------

  // Soft-start ramp while the pass device has VIN, else an exponential decay
  task automatic step_output();
    if (vout_held)
      vout = vout_hold_level;
    else if (pass_en === 1'b1 && vin_present === 1'b1)
      vout = vout + RAMP_V_PER_NS * STEP_NS < VOUT_FINAL ? vout + RAMP_V_PER_NS * STEP_NS
                                                         : VOUT_FINAL;
    else
      vout = vout - vout * STEP_NS / DECAY_NS;
  endtask

  // ---------------------------------------------------------------------------
  // Comparator and deglitch
  // ---------------------------------------------------------------------------

  // The deglitch is symmetric, so a change of the trip output that lasts less
  // than DEGLITCH_NS never reaches bad. It restarts from bad whenever VIN is
  // missing, since the comparator then has no supply.
  task automatic step_comparator();
    below_trip = below_trip ? vout < TRIP_RISING : vout < TRIP_FALLING;

    if (vin_present !== 1'b1) begin
      bad_deglitched = 1'b1;
      disagree_steps = 0;
    end else if (below_trip == bad_deglitched) begin
      disagree_steps = 0;
    end else begin
      disagree_steps++;
      if (disagree_steps >= DEGLITCH_STEPS) begin
        bad_deglitched = below_trip;
        disagree_steps = 0;
      end
    end
  endtask

endmodule
