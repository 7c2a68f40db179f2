// Sigma-delta with LFSR dither from the fine word to the unary fine lines.

`timescale 1ps/1ps

module fine_modulator #(
  parameter logic [14:0] LFSR_SEED = 15'h2F5A
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic               modulate,
  input  logic [21:0]        word_base,     // fine units, 16 fractional bits
  input  logic signed [17:0] word_step,     // word LSBs (1/256 unit), taken off the base
  output logic [62:0]        fine
);

  logic [14:0]        lfsr;
  logic               dither;
  logic [8:0]         accumulator;    // fraction and one dither bit
  logic [8:0]         low;
  logic [7:0]         fraction;
  logic               borrow;
  logic [9:0]         sum;
  logic               carry;
  logic signed [10:0] units_base;
  logic [62:0]        lines;
  logic [62:0]        lines_up;
  logic [62:0]        lines_down;

  // DITHER
  // x^15 + x^14 + 1, maximal length
  assign dither = lfsr[14];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      lfsr <= LFSR_SEED;
    else if (modulate)
      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
  end

  // WORD, SPLIT AT THE BINARY POINT
  // The word is word_base / 256 - word_step. Its fraction and the borrow out
  // of it are formed apart from the integer part, so the modulator carry and
  // the thermometer decode run side by side.
  assign low        = {1'b0, word_base[15:8]} - {1'b0, word_step[7:0]};
  assign fraction   = low[7:0];
  assign borrow     = low[8];
  assign units_base = $signed({5'b0, word_base[21:16]}) - 11'($signed(word_step[17:8]));

  // FIRST-ORDER MODULATOR
  assign sum   = {1'b0, accumulator} + {1'b0, fraction, dither};
  assign carry = modulate & sum[9];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      accumulator <= '0;
    else if (modulate)
      accumulator <= sum[8:0];
  end

  // THERMOMETER, CLAMPED TO THE BANK
  // units = units_base - borrow + carry, so the lines for units_base are
  // shifted one place either way instead of decoding three values.
  logic negative;
  logic above;

  assign negative = units_base[10];
  assign above    = !negative && (|units_base[9:6]);

  for (genvar i = 0; i < 63; i++) begin : decode
    assign lines[i] = above || (!negative && units_base[5:0] > 6'(i));
  end

  assign lines_up   = {lines[61:0], !negative};
  assign lines_down = {above, lines[62:1]};

  // 32 units in reset, so the lines are known before the first clock edge.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      fine <= 63'((64'd1 << 32) - 64'd1);
    else if (carry && !borrow)
      fine <= lines_up;
    else if (borrow && !carry)
      fine <= lines_down;
    else
      fine <= lines;
  end

endmodule
