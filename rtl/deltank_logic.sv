// Loop logic of the Deltank PLL, clocked by the buffered reference.

`timescale 1ps/1ps

module deltank_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [39:0] therm,
  input  logic [5:0]  preset_coarse,
  input  logic [13:0] preset_fine,      // fine units, 8 fractional bits
  output logic [5:0]  coarse,
  output logic [62:0] fine,
  output logic        div_rst,
  output logic        tdc_mode,
  output logic        bias_en,
  output logic [5:0]  tdc_code,
  output logic        acquiring
);

  // REGISTER RESET VALUES
  localparam logic [12:0] NORM_RESET        = 13'd2731;  // round(2^16 / 24)
  localparam logic [7:0]  KP_MANTISSA_RESET = 8'd141;
  localparam logic [4:0]  KP_SHIFT_RESET    = 5'd10;
  localparam logic [7:0]  KI_MANTISSA_RESET = 8'd199;
  localparam logic [4:0]  KI_SHIFT_RESET    = 5'd9;
  localparam logic [5:0]  TARGET_CODE       = 6'd8;
  localparam logic [5:0]  COARSE_MID        = 6'd32;
  localparam logic [5:0]  ACQUIRE_WINDOW    = 6'd1;    // codes either side of the target
  localparam int          ACQUIRE_HOLD      = 4;       // near codes in a row to end acquire

  logic [1:0]         reset_sync;
  logic               run;
  logic [1:0]         start_wait;
  logic               track;
  logic [12:0]        norm;
  logic [7:0]         kp_mantissa;
  logic [4:0]         kp_shift;
  logic [7:0]         ki_mantissa;
  logic [4:0]         ki_shift;
  logic [4:0]         kp_shift_used;
  logic [4:0]         ki_shift_used;
  logic               code_near;
  logic [1:0]         near_count;
  logic               acquire_done;
  logic signed [23:0] word;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // LOOP SETTINGS
  // Tied to their reset values until the register block is added.
  assign norm        = NORM_RESET;
  assign kp_mantissa = KP_MANTISSA_RESET;
  assign kp_shift    = KP_SHIFT_RESET;
  assign ki_mantissa = KI_MANTISSA_RESET;
  assign ki_shift    = KI_SHIFT_RESET;

  // PRESET START
  // The divider is held in reset until the first edge after the synchroniser
  // releases, so ckr starts a fixed latency after that reference edge. Its first
  // ckr edge is compared on the next reference edge, and that code reaches the
  // filter two edges later, so the filter waits three edges to avoid acting on
  // the saturated codes read while the divider was held.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      div_rst    <= 1'b1;
      start_wait <= 2'd0;
      track      <= 1'b0;
    end else if (run) begin
      div_rst <= 1'b0;
      if (start_wait != 2'd2)
        start_wait <= start_wait + 2'd1;
      else
        track <= 1'b1;
    end
  end

  assign tdc_mode = 1'b0;
  assign bias_en  = 1'b1;

  // ACQUIRE
  // The filter starts at twice the register gains and falls back to them for
  // good once the registered code has stayed near the target long enough.
  assign code_near = (tdc_code >= TARGET_CODE - ACQUIRE_WINDOW)
                  && (tdc_code <= TARGET_CODE + ACQUIRE_WINDOW);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      near_count   <= 2'd0;
      acquire_done <= 1'b0;
    end else if (acquiring) begin
      if (!code_near)
        near_count <= 2'd0;
      else if (near_count == 2'(ACQUIRE_HOLD - 1))
        acquire_done <= 1'b1;
      else
        near_count <= near_count + 2'd1;
    end
  end

  assign acquiring = track && !acquire_done;

  // One shift less doubles a gain, so the shift registers must stay above 0.
  assign kp_shift_used = acquiring ? kp_shift - 5'd1 : kp_shift;
  assign ki_shift_used = acquiring ? ki_shift - 5'd1 : ki_shift;

  // COARSE CODE
  // Mid code in reset, so the bank code is known before the first clock edge
  // (design review R19).
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      coarse <= COARSE_MID;
    else if (!track)
      coarse <= preset_coarse;
  end

  // TDC CAPTURE
  // The TDC holds its code in its own register from a few ns after the
  // reference edge, so it is read on the next rising edge (design review R2).
  function automatic logic [5:0] count_ones(input logic [39:0] bits);
    count_ones = '0;
    for (int i = 0; i < 40; i++)
      count_ones += 6'(bits[i]);
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      tdc_code <= TARGET_CODE;
    else
      tdc_code <= count_ones(therm);
  end

  // FILTER AND MODULATOR
  loop_filter #(
    .TARGET (TARGET_CODE)
  ) filter (
    .clk_ref,
    .rst_n,
    .run  (track),
    .code (tdc_code),
    .preset_fine,
    .norm,
    .kp_mantissa,
    .kp_shift (kp_shift_used),
    .ki_mantissa,
    .ki_shift (ki_shift_used),
    .word
  );

  fine_modulator modulator (
    .clk_ref,
    .rst_n,
    .run    (track),
    .word,
    .preset (preset_fine[13:8]),
    .fine
  );

endmodule
