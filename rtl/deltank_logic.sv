// Loop logic of the Deltank PLL, clocked by the buffered reference.

`timescale 1ps/1ps

module deltank_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        ckr,
  input  logic [39:0] therm,
  input  logic        preset_en,
  input  logic [5:0]  preset_coarse,
  input  logic [13:0] preset_fine,      // fine units, 8 fractional bits
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [5:0]  coarse,
  output logic [62:0] fine,
  output logic        div_rst,
  output logic        tdc_mode,
  output logic        bias_en,
  output logic [5:0]  tdc_code,
  output logic        acquiring,
  output logic        lock,
  output logic        cal_fail,
  output logic [3:0]  state
);

  logic [1:0]         reset_sync;
  logic               run;
  logic               enable;
  logic               preset_use;
  logic [5:0]         target;
  logic [7:0]         kp_mantissa;
  logic [4:0]         kp_shift;
  logic [7:0]         ki_mantissa;
  logic [4:0]         ki_shift;
  logic [15:0]        acquire_timeout;
  logic [11:0]        ckr_count;
  logic               reference_stopped;
  logic               capture_valid;
  logic               filter_load;
  logic [21:0]        filter_load_value;
  logic               filter_load_next;
  logic               filter_run_next;
  logic               open_loop;
  logic               open_step_down;
  logic               lock_held;
  logic [2:0]         hops;
  logic [5:0]         period_codes;
  logic [12:0]        norm;
  logic signed [3:0]  gain_scale;
  logic               kdco_rejected;
  logic               kdco_done;
  logic [11:0]        last_count;
  logic               code_valid;
  logic [5:0]         integrator_units;
  logic [5:0]         mean_units;
  logic [7:0]         scale_mantissa;
  logic signed [1:0]  scale_octave;
  logic [21:0]        kp_scaled;
  logic [21:0]        ki_scaled;
  logic [5:0]         kp_right;
  logic [5:0]         ki_right;
  logic [16:0]        kp_gain;
  logic [16:0]        ki_gain;
  logic [21:0]        word_base;
  logic signed [17:0] word_step;
  logic               modulate;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // REGISTERS
  logic_registers registers (
    .clk_ref,
    .rst_n,
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .enable,
    .preset_use,
    .target,
    .kp_mantissa,
    .kp_shift,
    .ki_mantissa,
    .ki_shift,
    .acquire_timeout,
    .state,
    .lock,
    .cal_fail,
    .acquiring,
    .hops,
    .coarse,
    .fine_units   (integrator_units),
    .period_codes,
    .norm,
    .gain_scale   (4'(gain_scale)),
    .kdco_rejected,
    .kdco_done,
    .last_count   ({4'b0, last_count})
  );

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      bias_en <= 1'b1;
    else
      bias_en <= enable;
  end

  // CKR DOMAIN
  frequency_counter counter (
    .clk_ref,
    .ckr,
    .rst_n,
    .count (ckr_count)
  );

  reference_monitor monitor (
    .clk_ref,
    .ckr,
    .rst_n,
    .stopped (reference_stopped)
  );

  // The sequencer cannot clear lock while clk_ref is stopped, so the flag
  // from the ckr domain gates it here.
  assign lock = lock_held && !reference_stopped;

  // SEQUENCER
  loop_sequencer sequencer (
    .clk_ref,
    .rst_n,
    .run,
    .enable,
    .preset_use,
    .preset_en,
    .preset_coarse,
    .preset_fine,
    .target,
    .acquire_timeout,
    .ckr_count,
    .reference_stopped,
    .code             (tdc_code),
    .code_valid,
    .mean_units,
    .state,
    .coarse,
    .div_rst,
    .tdc_mode,
    .capture_valid,
    .filter_load,
    .filter_load_value,
    .filter_load_next,
    .filter_run_next,
    .open_loop,
    .open_step_down,
    .acquiring,
    .lock_held,
    .cal_fail,
    .hops,
    .period_codes,
    .norm,
    .gain_scale,
    .kdco_rejected,
    .kdco_done,
    .last_count
  );

  // GAINS
  // The filter takes a gain per code in 1/64 of a step, so its multiplier
  // has a 17-bit operand and a fixed shift. kp x norm x scale comes from the
  // gain calculator, is shifted by kp_shift and registered. A gain scale of
  // k quarter octaves is a mantissa of 2^(k/4) in 1/128 and a shift.
  // Acquire and track share these gains, because with five edges of latency
  // twice them peaks 5.5 dB.
  assign scale_mantissa = (gain_scale[1:0] == 2'd0) ? 8'd128 :
                          (gain_scale[1:0] == 2'd1) ? 8'd152 :
                          (gain_scale[1:0] == 2'd2) ? 8'd181 : 8'd215;
  assign scale_octave = 2'(gain_scale >>> 2);

  gain_calculator calculator (
    .clk_ref,
    .rst_n,
    .kp_mantissa,
    .ki_mantissa,
    .kp_shift,
    .ki_shift,
    .norm,
    .scale_mantissa,
    .scale_octave,
    .kp_scaled,
    .ki_scaled,
    .kp_right,
    .ki_right
  );

  function automatic logic [16:0] gain_word(input logic [21:0] product, input logic [5:0] right);
    logic [29:0] value;
    value = {product, 8'b0} >> right;
    gain_word = (|value[29:17]) ? 17'h1FFFF : value[16:0];
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      kp_gain <= 17'd19799;             // 116 x 2731 / 2^4
      ki_gain <= 17'd44378;             // 130 x 2731 / 2^3
    end else begin
      kp_gain <= gain_word(kp_scaled, kp_right);
      ki_gain <= gain_word(ki_scaled, ki_right);
    end
  end

  // FILTER AND MODULATOR
  loop_filter filter (
    .clk_ref,
    .rst_n,
    .therm,
    .capture_valid,
    .target,
    .kp_gain,
    .ki_gain,
    .open_loop,
    .open_step_down,
    .load           (filter_load),
    .load_value     (filter_load_value),
    .load_next      (filter_load_next),
    .run_next       (filter_run_next),
    .code           (tdc_code),
    .code_valid,
    .integrator_units,
    .mean_units,
    .word_base,
    .word_step,
    .modulate
  );

  fine_modulator modulator (
    .clk_ref,
    .rst_n,
    .modulate,
    .word_base,
    .word_step,
    .fine
  );

endmodule
