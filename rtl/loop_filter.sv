// Proportional-integral filter from the registered TDC code to the fine word.

`timescale 1ps/1ps

module loop_filter #(
  parameter logic [5:0] TARGET = 6'd8,
  parameter logic [5:0] STAGES = 6'd40
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic               run,
  input  logic [5:0]         code,
  input  logic [13:0]        preset_fine,   // fine units, 8 fractional bits
  input  logic [12:0]        norm,
  input  logic [7:0]         kp_mantissa,
  input  logic [4:0]         kp_shift,
  input  logic [7:0]         ki_mantissa,
  input  logic [4:0]         ki_shift,
  output logic signed [23:0] word           // fine units, 8 fractional bits
);

  localparam int GUARD_BITS = 8;
  localparam logic signed [31:0] INTEGRATOR_MAX = (32'sd64 << 16) - 32'sd1;

  logic signed [7:0]  error;
  logic signed [23:0] phase;
  logic signed [31:0] proportional;
  logic signed [31:0] integral_step;
  logic signed [31:0] integrator;       // fine units, 16 fractional bits
  logic signed [31:0] integrator_sum;
  logic signed [31:0] integrator_next;
  logic               saturated;

  // PHASE ERROR
  assign error = $signed({2'b0, code}) - $signed({2'b0, TARGET});
  assign phase = error * $signed({1'b0, norm});

  // GAINS
  assign proportional  = (phase * $signed({1'b0, kp_mantissa})) >>> kp_shift;
  assign integral_step = (phase * $signed({1'b0, ki_mantissa})) >>> ki_shift;

  // INTEGRATOR
  // A code of 0 or 40 says only that the phase is off the TDC range, so the
  // integrator holds there to avoid winding up on a false error.
  assign saturated = (code == 6'd0) || (code == STAGES);
  assign integrator_sum = integrator - integral_step;

  always_comb begin
    if (saturated)
      integrator_next = integrator;
    else if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > INTEGRATOR_MAX)
      integrator_next = INTEGRATOR_MAX;
    else
      integrator_next = integrator_sum;
  end

  // The preset keeps its fraction, which reaches the modulator on the first
  // active edge.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      integrator <= 32'sd32 << 16;
    else if (!run)
      integrator <= $signed({10'b0, preset_fine, 8'b0});
    else
      integrator <= integrator_next;
  end

  // OUTPUT WORD
  // The word uses the updated integrator, so both paths act in the same cycle.
  assign word = 24'((integrator_next >>> GUARD_BITS) - proportional);

endmodule
