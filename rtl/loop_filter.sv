// Five-stage PI filter from the TDC thermometer to the fine word.

`timescale 1ps/1ps

module loop_filter #(
  parameter logic [5:0] STAGES = 6'd40
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic [39:0]        therm,
  input  logic               capture_valid,   // the code measured on the last edge is used
  input  logic [5:0]         target,
  input  logic [16:0]        kp_gain,         // word LSBs x 2^6 per code, acquire or track
  input  logic [16:0]        ki_gain,         // integrator LSBs x 2^6 per code
  input  logic               open_loop,
  input  logic               open_step_down,  // open-loop step of -8 units, else +16
  input  logic               load,
  input  logic [21:0]        load_value,      // fine units, 16 fractional bits
  input  logic               load_next,       // load and run as they will be on the next edge
  input  logic               run_next,
  output logic [5:0]         code,            // count of ones, registered on k+2
  output logic               code_valid,
  output logic [5:0]         integrator_units,
  output logic [5:0]         mean_units,      // the mean word in whole units, clamped to the bank
  output logic [21:0]        word_base,
  output logic signed [17:0] word_step,       // registered, 0 unless modulated
  output logic               modulate         // registered
);

  localparam int            GAIN_FRACTION  = 6;
  localparam logic [21:0]   INTEGRATOR_MAX = 22'h3FFFFF;   // 64 units less one LSB
  localparam logic signed [17:0] QUARTER_UNIT = 18'sd16384;
  localparam logic signed [17:0] OPEN_STEP    = 18'sd4096; // 16 units of word
  localparam logic signed [17:0] OPEN_DOWN    = 18'sd2048; // 8 units: only 8 codes lie below the target
  localparam logic signed [17:0] SLEW_STEP    = 18'sd16384; // the whole fine range while the code saturates
  localparam logic [4:0]    START_HOLD     = 5'd24;

  logic [39:0]        raw;
  logic               raw_valid;
  logic signed [6:0]  error;
  logic signed [6:0]  error_less;          // code - target - 1
  logic signed [7:0]  error_even;          // 2 (code - target), half codes
  logic signed [7:0]  error_half;          // 2 (code - target) - 1, half codes
  logic [23:0]        proportional_sum;      // product in carry-save form
  logic [23:0]        proportional_carry;
  logic [23:0]        integral_sum;
  logic [23:0]        integral_carry;
  logic signed [23:0] proportional_product;
  logic signed [23:0] integral_product;
  logic               product_valid;
  logic               saturated_low;
  logic               saturated_high;
  logic               near;                // the product's code within one of the target
  logic               phase_seen;          // a code inside the range since the loop last ran
  logic [3:0]         sweep_hold;          // cycles left without integral steps after a saturation
  logic [4:0]         start_hold;          // codes left without integral steps after the loop starts
  logic signed [17:0] integral_step;
  logic [21:0]        integrator;
  logic signed [23:0] integrator_sum;     // the step is at most 2 units
  logic signed [17:0] word;               // the word the modulator takes, 1/256 unit
  logic signed [17:0] word_last;          // registered, so the mean adds from a register
  logic signed [20:0] average;            // eight times the mean word, 1/2048 unit
  logic               open_before;

  // STAGE 1: RAW CAPTURE
  // The TDC register settles a few ns after edge k, too late to count its
  // ones in the same cycle, so the thermometer is captured as it is.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      raw       <= 40'hFF;    // the target code, so tdc_code stays 8 on the first edges
      raw_valid <= 1'b0;
    end else begin
      raw       <= therm;
      raw_valid <= capture_valid;
    end
  end

  // STAGE 2: COUNT
  // Five counts of eight bits, each a tree of full adders, then their sum.
  function automatic logic [3:0] count_eight(input logic [7:0] bits);
    logic [1:0] first, second;
    logic [2:0] pair;
    first  = {bits[0] & bits[1] | bits[2] & (bits[0] ^ bits[1]), bits[0] ^ bits[1] ^ bits[2]};
    second = {bits[3] & bits[4] | bits[5] & (bits[3] ^ bits[4]), bits[3] ^ bits[4] ^ bits[5]};
    pair   = 3'(first) + 3'(second);
    count_eight = 4'(pair) + 4'(bits[6]) + 4'(bits[7]);
  endfunction

  function automatic logic [5:0] count_ones(input logic [39:0] bits);
    count_ones = (6'(count_eight(bits[7:0])) + 6'(count_eight(bits[15:8])))
               + (6'(count_eight(bits[23:16])) + 6'(count_eight(bits[31:24])))
               + 6'(count_eight(bits[39:32]));
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 6'd8;
      code_valid <= 1'b0;
    end else begin
      code       <= count_ones(raw);
      code_valid <= raw_valid;
    end
  end

  // STAGE 3: PARTIAL PRODUCTS
  // Both errors are in half codes. The integral path takes 2 (code - target)
  // - 1, which is {code - target - 1, 1} and never zero, so inside the
  // target's bin the frequency keeps stepping toward the next code and the
  // phase settles on the transition between the two, where every code says
  // which side it is on. With a whole-code error the phase would rest
  // anywhere in the bin and walk across it with the residual frequency. The
  // proportional path keeps the whole-code error, 2 (code - target).
  // error x gain is formed as rows of gain gated by the bits of the error,
  // the sign row inverted with its +1 as a row of its own, and reduced by
  // full adders to a sum and a carry word. The carry-propagate add is left to
  // stage 4.
  assign error      = $signed({1'b0, code}) - $signed({1'b0, target});
  assign error_less = $signed({1'b0, code}) + $signed(~{1'b0, target});
  assign error_even = {error, 1'b0};
  assign error_half = {error_less, 1'b1};

  function automatic logic [47:0] carry_save(input logic [7:0] multiplier, input logic [16:0] gain);
    logic [23:0] rows [9];
    logic [23:0] a, b, c, d, e, f, g, h, i, j, k, l, m, n;
    for (int r = 0; r < 7; r++)
      rows[r] = multiplier[r] ? 24'(gain) << r : '0;
    rows[7] = multiplier[7] ? ~(24'(gain) << 7) : '0;
    rows[8] = 24'(multiplier[7]);
    // nine rows to six
    a = rows[0] ^ rows[1] ^ rows[2];
    b = (rows[0] & rows[1] | rows[2] & (rows[0] ^ rows[1])) << 1;
    c = rows[3] ^ rows[4] ^ rows[5];
    d = (rows[3] & rows[4] | rows[5] & (rows[3] ^ rows[4])) << 1;
    e = rows[6] ^ rows[7] ^ rows[8];
    f = (rows[6] & rows[7] | rows[8] & (rows[6] ^ rows[7])) << 1;
    // six to four
    g = a ^ b ^ c;
    h = (a & b | c & (a ^ b)) << 1;
    i = d ^ e ^ f;
    j = (d & e | f & (d ^ e)) << 1;
    // four to three, three to two
    k = g ^ h ^ i;
    l = (g & h | i & (g ^ h)) << 1;
    m = k ^ l ^ j;
    n = (k & l | j & (k ^ l)) << 1;
    carry_save = {m, n};
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      proportional_sum   <= '0;
      proportional_carry <= '0;
      integral_sum       <= '0;
      integral_carry     <= '0;
      product_valid      <= 1'b0;
      saturated_low      <= 1'b0;
      saturated_high     <= 1'b0;
      near               <= 1'b0;
    end else begin
      {proportional_sum, proportional_carry} <= carry_save(error_even, kp_gain);
      {integral_sum, integral_carry}         <= carry_save(error_half, ki_gain);
      product_valid  <= code_valid;
      saturated_low  <= code == 6'd0;
      saturated_high <= code == STAGES;
      near           <= error >= -7'sd1 && error <= 7'sd1;
    end
  end

  assign proportional_product = $signed(proportional_sum + proportional_carry);
  assign integral_product     = $signed(integral_sum + integral_carry);

  // STAGE 4: STEPS
  // A saturated code says only which side the phase is on, and after a
  // restart ckr lags by the divider's latency, far outside the TDC range. The
  // proportional step then gives way to a slew that drives the word to the
  // end of the fine range on the side that pulls the phase in, and drops as
  // soon as the code is back in range. The integrator takes only its quarter
  // unit a cycle toward that side, in case the frequency is off too, but only
  // once a code has been inside the range since the loop started. The first
  // saturation after a restart is the divider's phase, and an integrator
  // walking through it would carry a false frequency into the range.
  // For 15 codes after a saturation the phase is still sweeping in from the
  // slew, so those codes take no integral step.
  // From the start of the loop the integral path also waits until a code
  // comes within one of the target, or for 24 codes. The error of the phase
  // step at the start is not a frequency error, and an integrator wound up
  // by it undershoots and returns with a time constant of about 114 cycles
  // at ff. A preset error of 0.2 MHz is held by the proportional path alone
  // meanwhile.
  // The step for the word is gated here with the run state of the next edge,
  // so stage 5 starts from registers.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      sweep_hold <= '0;
    else if (product_valid && (saturated_low || saturated_high))
      sweep_hold <= 4'd15;
    else if (product_valid && sweep_hold != 4'd0)
      sweep_hold <= sweep_hold - 4'd1;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      start_hold <= START_HOLD;
    else if (!run_next || load_next)
      start_hold <= START_HOLD;
    else if (product_valid && near)
      start_hold <= '0;
    else if (product_valid && start_hold != 5'd0)
      start_hold <= start_hold - 5'd1;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      integral_step <= '0;
    else if (open_loop || !product_valid || start_hold != 5'd0)
      integral_step <= '0;
    else if (saturated_high)
      integral_step <= phase_seen ? QUARTER_UNIT : 18'sd0;
    else if (saturated_low)
      integral_step <= phase_seen ? -QUARTER_UNIT : 18'sd0;
    else if (sweep_hold != 4'd0)
      integral_step <= '0;
    else
      integral_step <= 18'(integral_product >>> (GAIN_FRACTION + 1));
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      phase_seen <= 1'b0;
    else if (!modulate)
      phase_seen <= 1'b0;
    else if (product_valid && !saturated_low && !saturated_high)
      phase_seen <= 1'b1;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      modulate  <= 1'b0;
      word_step <= '0;
    end else begin
      modulate  <= run_next && !load_next && (open_loop || product_valid);
      word_step <= (run_next && !load_next && (open_loop || product_valid)) ?
                   (open_loop ? (open_step_down ? OPEN_DOWN : -OPEN_STEP) :
                    saturated_high ? SLEW_STEP : saturated_low ? -SLEW_STEP :
                    18'(proportional_product >>> (GAIN_FRACTION + 1))) :
                   18'sd0;
    end
  end

  // STAGE 5: INTEGRATOR AND WORD
  // The word takes the integrator register, so a loaded value reaches the
  // fine lines one edge after the load, and an integral step one edge after
  // the proportional step of the same code. The integrator update and the
  // word then run side by side.
  assign integrator_sum = $signed({2'b0, integrator}) - 24'(integral_step);

  // MEAN WORD
  // average <- average - average / 8 + word, eight times the mean word of
  // about the last eight edges, one edge late. When the loop opens for the KDCO step the
  // integrator takes it, so the step starts from the frequency that held the
  // phase, not from an integrator still settling under the proportional path.
  assign word = $signed({4'b0, integrator[21:8]}) - word_step;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      word_last   <= 18'sd8192;    // 32 units
      average     <= 21'sd65536;
      open_before <= 1'b0;
    end else begin
      word_last   <= word;
      average     <= average - (average >>> 3) + 21'(word_last);
      open_before <= open_loop;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      integrator <= 22'd32 << 16;
    else if (load)
      integrator <= load_value;
    else if (open_loop && !open_before)
      integrator <= average[20] ? '0 : average[20:17] != 4'd0 ? INTEGRATOR_MAX : {average[16:0], 5'b0};
    else if (modulate)
      integrator <= integrator_sum[23] ? '0 : integrator_sum[22] ? INTEGRATOR_MAX : integrator_sum[21:0];
  end

  assign integrator_units = integrator[21:16];
  assign mean_units       = average[20] ? 6'd0 : average[20:17] != 4'd0 ? 6'd63 : average[16:11];
  assign word_base = integrator;

endmodule
