//------------------------------------------------------------------------------
// sense_amp.sv  latch decision of a line against its reference
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module sense_amp #(
  parameter int INDEX = 0
) (
  input  logic set,
  input  logic sa_pre_n,
  input  real  line_v,
  input  real  reference_v,
  input  logic inputs_valid,
  input  real  sigma_mv,
  input  real  seed,
  input  real  resolve_ps,
  output logic one,
  output logic zero,
  output real  offset_mv
);

  // One fixed draw per amplifier, repeated whenever the seed or sigma is
  // loaded, so a parameter file gives the same offsets in every run.
  integer state;

  always @(sigma_mv or seed) begin
    state     = $rtoi(seed) * 97 + 7919 * INDEX + 1;
    offset_mv = sigma_mv * $dist_normal(state, 0, 1000000) / 1.0e6;
  end

  initial begin
    one  = 1'b0;
    zero = 1'b0;
  end

  //----------------------------------------------------------------------------
  // Precharge
  //----------------------------------------------------------------------------

  always @(negedge sa_pre_n) begin
    one  = 1'b0;
    zero = 1'b0;
  end

  //----------------------------------------------------------------------------
  // Decision at SET
  //----------------------------------------------------------------------------

  // The lines are sampled at the SET edge by their own models, and the
  // result is taken from those samples a resolve time later. It is unknown
  // if the amplifier was still precharged or a line was not restored.
  always @(posedge set) begin
    logic armed;
    armed = (sa_pre_n === 1'b1);
    #(resolve_ps);
    if (sa_pre_n === 1'b1 && set === 1'b1) begin
      if (!armed || inputs_valid !== 1'b1) begin
        one  = 1'bx;
        zero = 1'bx;
      end else begin
        one  = (line_v - reference_v + 1.0e-3 * offset_mv) > 0.0;
        zero = ~one;
      end
    end
  end

endmodule
