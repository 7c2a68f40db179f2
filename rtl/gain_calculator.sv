// Sequential products of the gain registers with norm and the KDCO scale.

`timescale 1ps/1ps

module gain_calculator (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [7:0]  kp_mantissa,
  input  logic [7:0]  ki_mantissa,
  input  logic [4:0]  kp_shift,
  input  logic [4:0]  ki_shift,
  input  logic [12:0] norm,
  input  logic [7:0]  scale_mantissa,   // 2^(k/4) in 1/128
  input  logic signed [1:0] scale_octave,
  output logic [21:0] kp_scaled,        // mantissa x norm x scale / 128
  output logic [21:0] ki_scaled,
  output logic [5:0]  kp_right,         // right shift of the product x 2^8
  output logic [5:0]  ki_right
);

  // One round samples the inputs, multiplies the mantissas by norm one bit an
  // edge, then the products by the scale mantissa, and loads every output on
  // its last edge, so the filter never sees a mixture of old and new values.
  // A change of any input reaches the outputs within two rounds (38 edges).
  localparam logic [4:0] LAST_STEP = 5'd18;

  logic [4:0]        step;
  logic [7:0]        kp_bits;
  logic [7:0]        ki_bits;
  logic [7:0]        scale_bits;
  logic [4:0]        kp_shift_held;
  logic [4:0]        ki_shift_held;
  logic signed [1:0] octave_held;
  logic [28:0]       addend;
  logic [28:0]       kp_multiplicand;
  logic [28:0]       ki_multiplicand;
  logic [28:0]       kp_sum;
  logic [28:0]       ki_sum;

  function automatic logic [5:0] right_shift(input logic [4:0] shift, input logic signed [1:0] octave);
    logic signed [7:0] value;
    value = $signed({3'b0, shift}) - 8'(octave) + 8'sd2;
    right_shift = (value < 0) ? 6'd0 : 6'(value);
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step            <= '0;
      kp_bits         <= '0;
      ki_bits         <= '0;
      scale_bits      <= '0;
      kp_shift_held   <= '0;
      ki_shift_held   <= '0;
      octave_held     <= '0;
      addend          <= '0;
      kp_multiplicand <= '0;
      ki_multiplicand <= '0;
      kp_sum          <= '0;
      ki_sum          <= '0;
      kp_scaled       <= 22'd116 * 22'd2731;
      ki_scaled       <= 22'd130 * 22'd2731;
      kp_right        <= 6'd12;
      ki_right        <= 6'd11;
    end else begin
      step <= (step == LAST_STEP) ? 5'd0 : step + 5'd1;

      if (step == 5'd0) begin
        // SAMPLE
        kp_bits       <= kp_mantissa;
        ki_bits       <= ki_mantissa;
        scale_bits    <= scale_mantissa;
        kp_shift_held <= kp_shift;
        ki_shift_held <= ki_shift;
        octave_held   <= scale_octave;
        addend        <= 29'(norm);
        kp_sum        <= '0;
        ki_sum        <= '0;
      end else if (step <= 5'd8) begin
        // MANTISSA x NORM
        if (kp_bits[0])
          kp_sum <= kp_sum + addend;
        if (ki_bits[0])
          ki_sum <= ki_sum + addend;
        kp_bits <= kp_bits >> 1;
        ki_bits <= ki_bits >> 1;
        addend  <= addend << 1;
      end else if (step == 5'd9) begin
        kp_multiplicand <= kp_sum;
        ki_multiplicand <= ki_sum;
        kp_sum          <= '0;
        ki_sum          <= '0;
      end else if (step <= 5'd17) begin
        // x SCALE MANTISSA
        if (scale_bits[0]) begin
          kp_sum <= kp_sum + kp_multiplicand;
          ki_sum <= ki_sum + ki_multiplicand;
        end
        scale_bits      <= scale_bits >> 1;
        kp_multiplicand <= kp_multiplicand << 1;
        ki_multiplicand <= ki_multiplicand << 1;
      end else begin
        // LOAD
        kp_scaled <= 22'(kp_sum >> 7);
        ki_scaled <= 22'(ki_sum >> 7);
        kp_right  <= right_shift(kp_shift_held, octave_held);
        ki_right  <= right_shift(ki_shift_held, octave_held);
      end
    end
  end

endmodule
