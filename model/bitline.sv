//------------------------------------------------------------------------------
// bitline.sv  floating line discharged by cell read paths
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module bitline (
  input  logic       precharge,
  input  logic [2:0] pulls,
  input  logic       drive_low,
  input  logic       drive_high,
  input  logic       sample,
  input  real        vdd,
  input  real        current_ua,
  input  real        exponent,
  input  real        capacitance_ff,
  input  real        precharge_ps,
  input  real        threshold,
  output real        voltage,
  output real        sampled,
  output real        restored,
  output real        crossing,
  output logic       valid
);

  import line_equations::*;

  localparam int HOLD      = 0;
  localparam int PRECHARGE = 1;
  localparam int DISCHARGE = 2;

  int  segment    = HOLD;
  real start_v    = 0.0;
  real start_time = 0.0;
  real slew_v_ps  = 0.0;

  initial begin
    voltage  = 0.0;
    sampled  = 0.0;
    restored = 0.0;
    crossing = NEVER;
    valid    = 1'b1;
  end

  function automatic real value_now();
    real elapsed;
    elapsed = $realtime - start_time;
    case (segment)
      PRECHARGE: return restore(start_v, elapsed, precharge_ps, vdd);
      DISCHARGE: return discharge(start_v, elapsed, slew_v_ps, exponent, vdd);
      default:   return start_v;
    endcase
  endfunction

  //----------------------------------------------------------------------------
  // Segment change
  //----------------------------------------------------------------------------

  // The write driver and the precharge both overpower the cells. A cell that
  // pulls while the precharge is on marks the line invalid until the next
  // precharge ends, since the transistors would be fighting.
  always @(precharge or pulls or drive_low or drive_high) begin
    start_v    = value_now();
    start_time = $realtime;
    crossing   = NEVER;

    if (drive_low === 1'b1) begin
      start_v = 0.0;
      segment = HOLD;
    end else if (drive_high === 1'b1) begin
      start_v = vdd;
      segment = HOLD;
    end else if (precharge === 1'b1) begin
      segment = PRECHARGE;
      if (pulls !== 3'd0)
        valid = 1'b0;
    end else if (precharge !== 1'b0 || $isunknown(pulls)) begin
      segment = HOLD;
      valid   = 1'b0;
    end else if (pulls != 3'd0) begin
      segment   = DISCHARGE;
      slew_v_ps = pulls * slew(current_ua, capacitance_ff);
      crossing  = $realtime + time_to_reach(start_v, threshold, slew_v_ps, exponent, vdd);
    end else begin
      segment = HOLD;
    end

    voltage = start_v;
  end

  //----------------------------------------------------------------------------
  // Samples
  //----------------------------------------------------------------------------

  always @(negedge precharge) begin
    restored = value_now();
    valid    = (pulls === 3'd0);
  end

  always @(posedge sample)
    sampled = value_now();

endmodule
