// Sigma-delta with LFSR dither from the fine word to the unary fine lines.

`timescale 1ps/1ps

module fine_modulator #(
  parameter logic [14:0] LFSR_SEED = 15'h2F5A
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic               run,
  input  logic signed [23:0] word,
  input  logic [5:0]         preset,        // integer part of the preset
  output logic [62:0]        fine
);

  logic [14:0]        lfsr;
  logic               dither;
  logic [8:0]         accumulator;    // fraction and one dither bit
  logic [9:0]         sum;
  logic               carry;
  logic signed [15:0] integer_part;
  logic signed [16:0] units_raw;
  logic [5:0]         units;

  // DITHER
  // x^15 + x^14 + 1, maximal length
  assign dither = lfsr[14];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      lfsr <= LFSR_SEED;
    else if (run)
      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
  end

  // FIRST-ORDER MODULATOR
  assign sum   = {1'b0, accumulator} + {1'b0, word[7:0], dither};
  assign carry = sum[9];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      accumulator <= '0;
    else if (run)
      accumulator <= sum[8:0];
  end

  // CLAMP TO THE BANK
  assign integer_part = word[23:8];
  assign units_raw = integer_part + $signed({16'b0, carry});

  assign units = (units_raw < 0)  ? 6'd0 :
                 (units_raw > 63) ? 6'd63 : 6'(units_raw);

  // THERMOMETER OUTPUT
  // 32 units in reset, so the lines are known before the first clock edge.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      fine <= 63'((64'd1 << 32) - 64'd1);
    else
      for (int i = 0; i < 63; i++)
        fine[i] <= run ? (i < units) : (i < preset);
  end

endmodule
