// Start-up, calibration and lock sequencer of the loop.

`timescale 1ps/1ps

module loop_sequencer #(
  parameter logic [5:0] STAGES = 6'd40
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic               run,              // reset synchroniser released
  input  logic               enable,
  input  logic               preset_use,
  input  logic               preset_en,
  input  logic [5:0]         preset_coarse,
  input  logic [13:0]        preset_fine,
  input  logic [5:0]         target,
  input  logic [15:0]        acquire_timeout,
  input  logic [11:0]        ckr_count,
  input  logic               reference_stopped,  // ckr domain
  input  logic [5:0]         code,
  input  logic               code_valid,
  input  logic [5:0]         mean_units,       // the filter's mean word, the base of the KDCO step
  output logic [3:0]         state,
  output logic [5:0]         coarse,
  output logic               div_rst,
  output logic               tdc_mode,
  output logic               capture_valid,
  output logic               filter_load,
  output logic [21:0]        filter_load_value,
  output logic               filter_load_next,
  output logic               filter_run_next,
  output logic               open_loop,
  output logic               open_step_down,
  output logic               acquiring,
  output logic               lock_held,        // lock before the reference-activity gate
  output logic               cal_fail,
  output logic [2:0]         hops,
  output logic [5:0]         period_codes,
  output logic [12:0]        norm,
  output logic signed [3:0]  gain_scale,       // quarter octaves
  output logic               kdco_rejected,
  output logic               kdco_done,
  output logic [11:0]        last_count
);

  // STATES
  localparam logic [3:0] START     = 4'd0;
  localparam logic [3:0] SEARCH    = 4'd1;
  localparam logic [3:0] RESTART   = 4'd2;
  localparam logic [3:0] NORMALISE = 4'd3;
  localparam logic [3:0] ACQUIRE   = 4'd4;
  localparam logic [3:0] KDCO      = 4'd5;
  localparam logic [3:0] TRACK     = 4'd6;
  localparam logic [3:0] HOP       = 4'd7;
  localparam logic [3:0] FAIL      = 4'd8;

  // TIMING IN REFERENCE CYCLES
  localparam logic [9:0]  START_CYCLES    = 10'd120;   // 1.0 us
  localparam logic [9:0]  SETTLE_CYCLES   = 10'd4;     // after a coarse change, before a count
  localparam logic [9:0]  HOP_WINDOW      = 10'd256;
  localparam logic [6:0]  NORMALISE_READS = 7'd64;
  localparam logic [5:0]  QUIET_READS     = 6'd32;   // near codes in a row before the KDCO step

  localparam logic [5:0]  MID_COARSE = 6'd32;
  localparam logic [21:0] MID_FINE   = 22'd32 << 16;

  // KDCO READING LIMITS
  // The step reaches the fine lines two edges after entry, and the four codes
  // read at timer 10 to 13 were measured after 5 to 8 cycles of it, 26
  // step-cycles above the four read at timer 2 to 5, which hold none. With
  // 16 units at 0.330 MHz a unit, the fine step for which the register gains
  // were set, a step-cycle moves ckr by 11.46 ps, 1.056 codes of a 24-code
  // period, so the difference times norm reads 26 x 1.056 x 2731 = 74973.
  // The thresholds sit at 2^(b/8) of it for odd b from -7 to 7, so each band
  // between them maps to the nearest quarter octave of gain.
  localparam logic [8*22-1:0] KDCO_THRESHOLDS = {22'd137502, 22'd115625, 22'd97228, 22'd81759,
                                                 22'd68751, 22'd57812, 22'd48614, 22'd40880};

  logic        preset_pins;
  logic        preset_path;
  logic [5:0]  coarse_code;
  logic [9:0]  timer;
  logic [1:0]  released;
  logic        mode_request;
  logic        mode_fresh;
  logic [3:0]  restart_next;
  logic        reload_mid;
  logic [11:0] snapshot;
  logic        mode_strobe;          // the falling edge of this cycle may move the TDC mode

  // registered views of the code and the counts
  logic [5:0]        seen_code;
  logic              seen_valid;
  logic signed [6:0] seen_error;
  logic              seen_near;
  logic              seen_close;
  logic              seen_saturated;
  logic              seen_high;
  logic [1:0]        stopped_sync;
  logic              stopped_seen;
  logic              reference_gap;
  logic [11:0]       window_count;
  logic [11:0]       window_held;
  logic signed [10:0] count_error;
  logic              timed_out;
  logic signed [6:0] error;

  // band search
  logic [2:0]  search_bit;
  logic        bracket;
  logic        bracket_measure;
  logic        bracket_wait;
  logic [5:0]  bracket_low;
  logic        newest_valid;         // last two 512-cycle counts, error magnitudes
  logic [5:0]  newest_code;
  logic [10:0] newest_error;
  logic        newest_fast;          // count above its target
  logic        older_valid;
  logic [5:0]  older_code;
  logic [10:0] older_error;
  logic        older_fast;
  logic [9:0]  window;
  logic [5:0]  probe_step;
  logic [5:0]  moved;
  logic [5:0]  bracket_high;
  logic        low_known;
  logic        high_known;
  logic        pick_high;
  logic        final_off;

  // loop checks
  logic [5:0]  near_count;            // near codes in a row, up to QUIET_READS
  logic [15:0] near_errors;           // last eight near codes, two bits each
  logic signed [4:0] error_sum;
  logic signed [4:0] error_total;
  logic [8:0]  saturated_count;
  logic        saturated_high;
  logic        held_out;              // every code of the hop count saturated on the side that started it
  logic [5:0]  lock_count;
  logic [15:0] acquire_timer;
  logic [3:0]  return_state;

  // normalisation and KDCO
  logic [11:0] norm_sum;
  logic [6:0]  norm_count;
  logic        norm_ready;
  logic signed [6:0] period;
  logic signed [8:0] kdco_diff;
  logic        kdco_bad;
  logic [21:0] kdco_product;         // difference x norm, built one bit an edge
  logic [21:0] kdco_addend;           // norm, doubled each edge of the multiply
  logic [7:0]  kdco_bits;             // the difference, halved each edge
  logic [3:0]  thresholds_below;

  // DECODES
  assign preset_pins   = preset_en && preset_use;
  assign error         = $signed({1'b0, code}) - $signed({1'b0, target});

  // The ckr-domain monitor is still flagging a stop on the first clk_ref
  // edges after the reference returns, and its rising edge here starts the
  // recovery once.
  assign reference_gap = stopped_sync[1] && !stopped_seen;
  // A measurement is used only if the divider ran through it, so the code
  // measured on the edge that holds the divider again is dropped too.
  assign capture_valid = !div_rst && (mode_fresh ? released[1] : released[0]);
  assign acquiring     = (state == ACQUIRE) || (state == KDCO) || (state == HOP && return_state == ACQUIRE);
  assign filter_load_next = (state == START) || (state == SEARCH) || (state == RESTART && reload_mid);
  assign filter_run_next  = (state == ACQUIRE) || (state == KDCO) || (state == TRACK) || (state == HOP);
  assign error_total   = error_sum + 5'(seen_error) - 5'($signed(near_errors[15:14]));

  // A preset start shows the preset pins on the bank from reset, not
  // mid-range until the first reference edge. A bit that turned on and off
  // again would leave its off plates refilling through their bias resistors
  // for tens of ns.
  assign coarse = (state == START && preset_pins) ? preset_coarse : coarse_code;

  always_comb begin
    if (bracket)
      window = 10'd512;
    else
      case (search_bit)
        3'd5, 3'd4: window = 10'd64;
        3'd3:       window = 10'd128;
        3'd2:       window = 10'd256;
        default:    window = 10'd512;
      endcase
  end

  function automatic logic signed [10:0] limit11(input logic signed [17:0] value);
    if (value > 18'sd1023)
      limit11 = 11'sd1023;
    else if (value < -18'sd1024)
      limit11 = -11'sd1024;
    else
      limit11 = 11'(value);
  endfunction

  function automatic logic signed [10:0] magnitude(input logic signed [10:0] value);
    magnitude = (value < 0) ? -value : value;
  endfunction

  function automatic logic [12:0] norm_of(input logic [4:0] codes);
    case (codes)
      5'd9:  norm_of = 13'd7282;
      5'd10: norm_of = 13'd6554;
      5'd11: norm_of = 13'd5958;
      5'd12: norm_of = 13'd5461;
      5'd13: norm_of = 13'd5041;
      5'd14: norm_of = 13'd4681;
      5'd15: norm_of = 13'd4369;
      5'd16: norm_of = 13'd4096;
      5'd17: norm_of = 13'd3855;
      5'd18: norm_of = 13'd3641;
      5'd19: norm_of = 13'd3449;
      5'd20: norm_of = 13'd3277;
      5'd21: norm_of = 13'd3121;
      5'd22: norm_of = 13'd2979;
      5'd23: norm_of = 13'd2849;
      5'd24: norm_of = 13'd2731;
      5'd25: norm_of = 13'd2621;
      5'd26: norm_of = 13'd2521;
      5'd27: norm_of = 13'd2427;
      5'd28: norm_of = 13'd2341;
      5'd29: norm_of = 13'd2260;
      5'd30: norm_of = 13'd2185;
      default: norm_of = 13'd2114;
    endcase
  endfunction

  // A count within one of its target says only that the band is within a
  // count of 3.84 GHz, so the probe stays and the next, longer window decides.
  // A count one or more off has a certain sign, and the probe moves half the
  // last step that way. From 32 the probes reach 1 to 63.
  assign probe_step   = 6'd1 << (search_bit - 3'd1);
  assign moved        = (count_error > 0) ? coarse_code + probe_step :
                        (count_error < 0) ? coarse_code - probe_step : coarse_code;
  assign bracket_high = bracket_low + 6'd1;

  always_comb begin
    thresholds_below = '0;
    for (int i = 0; i < 8; i++)
      if (kdco_product > KDCO_THRESHOLDS[22 * i +: 22])
        thresholds_below += 4'd1;
  end

  // REGISTERED VIEWS
  // The sequencer acts on registered copies of the code, its checks, the
  // count differences and the bracket choice, each one edge after its source,
  // so none of that arithmetic shares a cycle with the state logic.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      seen_code      <= 6'd8;
      seen_valid     <= 1'b0;
      seen_error     <= '0;
      seen_near      <= 1'b1;
      seen_close     <= 1'b1;
      seen_saturated <= 1'b0;
      seen_high      <= 1'b0;
      stopped_sync   <= '0;
      stopped_seen   <= 1'b0;
      window_count   <= '0;
      window_held    <= '0;
      count_error    <= '0;
      timed_out      <= 1'b0;
      low_known      <= 1'b0;
      high_known     <= 1'b0;
      pick_high      <= 1'b0;
      final_off      <= 1'b0;
      period         <= '0;
    end else begin
      seen_code      <= code;
      seen_valid     <= code_valid;
      seen_error     <= error;
      seen_near      <= (error >= -7'sd1) && (error <= 7'sd1);
      seen_close     <= (error >= -7'sd2) && (error <= 7'sd2);
      seen_saturated <= (code == 6'd0) || (code == STAGES);
      seen_high      <= code == STAGES;
      stopped_sync   <= {stopped_sync[0], reference_stopped};
      stopped_seen   <= stopped_sync[1];
      window_count   <= ckr_count - snapshot;
      window_held    <= window_count;
      count_error    <= limit11($signed({6'b0, window_count}) - $signed({8'b0, window}));
      timed_out      <= state == ACQUIRE && acquire_timer >= acquire_timeout;
      period         <= $signed({1'b0, 6'((norm_sum + 12'd32) >> 6)}) - $signed({1'b0, target});

      // bracket: the neighbour of the search result with the smaller count
      // error. On a tie the signs decide, because when both bands still count
      // fast the target lies beyond the higher code.
      begin
        logic        low_newest, high_newest, high_better, high_fast;
        logic [10:0] low_error, high_error;
        low_newest  = newest_valid && newest_code == bracket_low;
        high_newest = newest_valid && newest_code == bracket_high;
        low_error   = low_newest ? newest_error : older_error;
        high_error  = high_newest ? newest_error : older_error;
        high_fast   = high_newest ? newest_fast : older_fast;
        high_better = (bracket_low != 6'd63) &&
                      (high_error < low_error || (high_error == low_error && high_fast));
        low_known   <= low_newest || (older_valid && older_code == bracket_low);
        high_known  <= high_newest || (older_valid && older_code == bracket_high);
        pick_high   <= high_better;
        final_off   <= high_better ? (bracket_high == 6'd63 && high_error > 11'd1)
                                   : ((bracket_low == 6'd0 || bracket_low == 6'd63) && low_error > 11'd1);
      end
    end
  end

  // MODE SWITCH
  // The TDC mode moves on the falling reference edge of the second restart
  // cycle, when ref, ckr and ckr_late are all low, so neither TDC line sees a
  // partial edge.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      tdc_mode <= 1'b0;
    else if (state == START)
      tdc_mode <= 1'b0;
    else if (mode_strobe)
      tdc_mode <= mode_request;
  end

  // FILTER CONTROL
  // Registered from the state, so the filter loads one edge after it.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      filter_load       <= 1'b1;
      filter_load_value <= MID_FINE;
      mode_strobe       <= 1'b0;
    end else begin
      mode_strobe       <= state == RESTART && timer == 10'd0 && enable;
      filter_load       <= filter_load_next;
      filter_load_value <= (state == START && preset_pins) ? {preset_fine, 8'b0} : MID_FINE;
    end
  end

  // SEQUENCER
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state           <= START;
      preset_path     <= 1'b0;
      coarse_code     <= MID_COARSE;
      div_rst         <= 1'b1;
      timer           <= '0;
      released        <= '0;
      mode_request    <= 1'b0;
      mode_fresh      <= 1'b0;
      restart_next    <= ACQUIRE;
      reload_mid      <= 1'b0;
      snapshot        <= '0;
      search_bit      <= 3'd5;
      bracket         <= 1'b0;
      bracket_measure <= 1'b0;
      bracket_wait    <= 1'b0;
      bracket_low     <= '0;
      newest_valid    <= 1'b0;
      newest_code     <= '0;
      newest_error    <= '0;
      newest_fast     <= 1'b0;
      older_valid     <= 1'b0;
      older_code      <= '0;
      older_error     <= '0;
      older_fast      <= 1'b0;
      near_count      <= '0;
      near_errors     <= '0;
      error_sum       <= '0;
      saturated_count <= '0;
      saturated_high  <= 1'b0;
      held_out        <= 1'b0;
      lock_count      <= '0;
      acquire_timer   <= '0;
      return_state    <= ACQUIRE;
      norm_sum        <= '0;
      norm_count      <= '0;
      norm_ready      <= 1'b0;
      kdco_diff       <= '0;
      kdco_bad        <= 1'b0;
      kdco_product    <= '0;
      kdco_addend     <= '0;
      kdco_bits       <= '0;
      open_loop       <= 1'b0;
      open_step_down  <= 1'b0;
      lock_held       <= 1'b0;
      cal_fail        <= 1'b0;
      hops            <= '0;
      period_codes    <= 6'd24;
      norm            <= 13'd2731;
      gain_scale      <= '0;
      kdco_rejected   <= 1'b0;
      kdco_done       <= 1'b0;
      last_count      <= '0;
    end else begin
      released <= {released[0], !div_rst};

      if (!enable && state != START) begin
        // DISABLE
        state       <= START;
        coarse_code <= MID_COARSE;
        div_rst     <= 1'b1;
        timer       <= '0;
        open_loop   <= 1'b0;
        lock_held   <= 1'b0;
        cal_fail    <= 1'b0;
      end else if (reference_gap && state != START && state != RESTART && state != FAIL) begin
        // REFERENCE RETURNED AFTER A PAUSE
        lock_held <= 1'b0;
        open_loop <= 1'b0;
        timer     <= '0;
        // The reference may return at another frequency, so the preset start
        // searches too and goes on as a cold start.
        state           <= SEARCH;
        preset_path     <= 1'b0;
        coarse_code     <= MID_COARSE;
        search_bit      <= 3'd5;
        bracket         <= 1'b0;
        bracket_measure <= 1'b0;
        newest_valid    <= 1'b0;
        older_valid     <= 1'b0;
        hops            <= '0;
        kdco_done       <= 1'b0;
        gain_scale      <= '0;
        kdco_rejected   <= 1'b0;
      end else begin
        case (state)

          START: begin
            coarse_code <= preset_pins ? preset_coarse : MID_COARSE;
            preset_path <= preset_pins;
            mode_fresh  <= tdc_mode;
            hops        <= '0;
            kdco_done   <= 1'b0;
            gain_scale  <= '0;
            if (run && enable) begin
              if (preset_pins) begin
                state           <= ACQUIRE;
                div_rst         <= 1'b0;
                acquire_timer   <= '0;
                near_count      <= '0;
                near_errors     <= '0;
                error_sum       <= '0;
                saturated_count <= '0;
              end else if (timer == START_CYCLES - 10'd1) begin
                state           <= SEARCH;
                div_rst         <= 1'b0;
                timer           <= '0;
                search_bit      <= 3'd5;
                bracket         <= 1'b0;
                bracket_measure <= 1'b0;
                newest_valid    <= 1'b0;
                older_valid     <= 1'b0;
              end else begin
                timer <= timer + 10'd1;
              end
            end
          end

          SEARCH: begin
            timer <= timer + 10'd1;
            if (timer == SETTLE_CYCLES)
              snapshot <= ckr_count;

            if (bracket && !bracket_measure) begin
              // BRACKET CHECK, one edge after the counts it reads have settled
              if (bracket_wait) begin
                bracket_wait <= 1'b0;
              end else if (!low_known) begin
                coarse_code     <= bracket_low;
                bracket_measure <= 1'b1;
                timer           <= '0;
              end else if (bracket_low != 6'd63 && !high_known) begin
                coarse_code     <= bracket_high;
                bracket_measure <= 1'b1;
                timer           <= '0;
              end else begin
                coarse_code <= pick_high ? bracket_high : bracket_low;
                bracket     <= 1'b0;
                if (final_off) begin
                  state    <= FAIL;
                  cal_fail <= 1'b1;
                end else begin
                  state        <= RESTART;
                  div_rst      <= 1'b1;
                  timer        <= '0;
                  mode_request <= 1'b1;
                  mode_fresh   <= !tdc_mode;
                  restart_next <= NORMALISE;
                end
              end
            end else if (timer == SETTLE_CYCLES + window + 10'd2) begin
              // WINDOW END
              last_count <= window_held;
              timer <= '0;
              if (window == 10'd512) begin
                older_valid  <= newest_valid;
                older_code   <= newest_code;
                older_error  <= newest_error;
                older_fast   <= newest_fast;
                newest_valid <= 1'b1;
                newest_code  <= coarse_code;
                newest_error <= 11'(magnitude(count_error));
                newest_fast  <= count_error > 0;
              end
              if (bracket) begin
                bracket_measure <= 1'b0;
                bracket_wait    <= 1'b1;
              end else if (search_bit != 3'd0) begin
                coarse_code <= moved;
                search_bit  <= search_bit - 3'd1;
              end else begin
                coarse_code     <= (count_error > 0) ? coarse_code : coarse_code - 6'd1;
                bracket         <= 1'b1;
                bracket_measure <= 1'b0;
                bracket_wait    <= 1'b1;
                bracket_low     <= (count_error > 0) ? coarse_code : coarse_code - 6'd1;
              end
            end
          end

          RESTART: begin
            timer <= timer + 10'd1;
            if (timer == 10'd3) begin
              state           <= restart_next;
              div_rst         <= 1'b0;
              timer           <= '0;
              reload_mid      <= 1'b0;
              norm_sum        <= '0;
              norm_count      <= '0;
              norm_ready      <= 1'b0;
              acquire_timer   <= '0;
              near_count      <= '0;
              near_errors     <= '0;
              error_sum       <= '0;
              saturated_count <= '0;
            end
          end

          NORMALISE: begin
            if (norm_count == NORMALISE_READS) begin
              // period is registered from the final sum one edge later
              if (!norm_ready) begin
                norm_ready <= 1'b1;
              end else if (period < 7'sd9 || period > 7'sd31) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                period_codes <= 6'(period);
                norm         <= norm_of(5'(period));
                state        <= RESTART;
                div_rst      <= 1'b1;
                timer        <= '0;
                mode_request <= 1'b0;
                mode_fresh   <= tdc_mode;
                restart_next <= ACQUIRE;
              end
            end else if (seen_valid) begin
              norm_sum   <= norm_sum + 12'(seen_code);
              norm_count <= norm_count + 7'd1;
            end
          end

          ACQUIRE: begin
            acquire_timer <= acquire_timer + 16'd1;
            if (timed_out) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else if (seen_valid) begin
              if (seen_saturated) begin
                near_count     <= '0;
                near_errors    <= '0;
                error_sum      <= '0;
                saturated_high <= seen_high;
                if (saturated_count == 9'd255) begin
                  state           <= HOP;
                  return_state    <= ACQUIRE;
                  timer           <= '0;
                  snapshot        <= ckr_count;
                  saturated_count <= '0;
                  held_out        <= 1'b1;
                end else begin
                  saturated_count <= saturated_count + 9'd1;
                end
              end else begin
                saturated_count <= '0;
                if (!seen_near) begin
                  near_count  <= '0;
                  near_errors <= '0;
                  error_sum   <= '0;
                end else begin
                  near_errors <= {near_errors[13:0], 2'(seen_error)};
                  error_sum   <= error_total;
                  if (near_count != QUIET_READS)
                    near_count <= near_count + 6'd1;
                  // The last eight codes within one of the target, and their
                  // errors summing to 0 to 8, within four of the lock point
                  // half a code above the target, so the integrator has about
                  // stopped moving. Before the KDCO step the run of
                  // near codes must last 32, so that the phase has held still
                  // while the filter's mean word formed, and the slew of an
                  // earlier saturation has left that mean.
                  if (near_count >= ((preset_path || kdco_done) ? 6'd7 : QUIET_READS - 6'd1) &&
                      error_total >= 5'sd0 && error_total <= 5'sd8) begin
                    if (!preset_path && !kdco_done) begin
                      state          <= KDCO;
                      timer          <= '0;
                      open_loop      <= 1'b1;
                      open_step_down <= mean_units > 6'd46;
                      kdco_diff      <= '0;
                      kdco_bad       <= 1'b0;
                      kdco_product   <= '0;
                    end else begin
                      state      <= TRACK;
                      lock_count <= '0;
                    end
                  end
                end
              end
            end
          end

          KDCO: begin
            // The step reaches the fine lines two edges after entry and holds
            // for eight. Timer 2 to 5 reads the four codes measured before it
            // acts, and timer 10 to 13 four measured after 5 to 8 cycles of
            // it. Timer 15 to 22 multiply the difference by norm one bit an
            // edge. A step up moves the code up. Only 8 codes lie below the
            // target, so the step down, taken when the mean word has no room
            // above it, is 8 units, its difference is read the other way and
            // doubled.
            timer <= timer + 10'd1;
            if (timer == 10'd7)
              open_loop <= 1'b0;
            if ((timer >= 10'd2 && timer <= 10'd5) || (timer >= 10'd10 && timer <= 10'd13)) begin
              kdco_diff <= ((timer <= 10'd5) != open_step_down) ? kdco_diff - 9'(seen_code) : kdco_diff + 9'(seen_code);
              if (!seen_valid || seen_saturated)
                kdco_bad <= 1'b1;
            end
            if (timer == 10'd14) begin
              kdco_addend <= 22'(norm);
              kdco_bits   <= open_step_down ? {kdco_diff[6:0], 1'b0} : kdco_diff[7:0];
            end
            if (timer >= 10'd15 && timer <= 10'd22) begin
              if (kdco_bits[0])
                kdco_product <= kdco_product + kdco_addend;
              kdco_addend <= kdco_addend << 1;
              kdco_bits   <= kdco_bits >> 1;
            end
            if (timer == 10'd23) begin
              if (kdco_bad || kdco_diff <= 0) begin
                kdco_rejected <= 1'b1;
              end else begin
                kdco_rejected <= 1'b0;
                gain_scale    <= 4'(5'sd4 - $signed({1'b0, thresholds_below}));
              end
              kdco_done       <= 1'b1;
              state           <= ACQUIRE;
              acquire_timer   <= '0;
              near_count      <= '0;
              near_errors     <= '0;
              error_sum       <= '0;
              saturated_count <= '0;
            end
          end

          TRACK: begin
            if (seen_valid) begin
              if (seen_saturated) begin
                lock_count     <= '0;
                saturated_high <= seen_high;
                if (saturated_count == 9'd7)
                  lock_held <= 1'b0;
                if (saturated_count == 9'd255) begin
                  state           <= HOP;
                  return_state    <= TRACK;
                  timer           <= '0;
                  snapshot        <= ckr_count;
                  saturated_count <= '0;
                  held_out        <= 1'b1;
                end else begin
                  saturated_count <= saturated_count + 9'd1;
                end
              end else begin
                saturated_count <= '0;
                if (!seen_close)
                  lock_count <= '0;
                else if (lock_count != 6'd63)
                  lock_count <= lock_count + 6'd1;
                else begin
                  // A held lock ends a hop search, so the limit of four
                  // bounds the moves of one search, not of the chip's life.
                  lock_held <= 1'b1;
                  hops      <= '0;
                end
              end
            end
          end

          HOP: begin
            // The slew holds the fine lines at the end of their range while
            // the code saturates. If every code of the window still saturates
            // on the side that started it, the end of the fine range cannot
            // bring the phase back, and the band moves however small the
            // residual, such as a drift with temperature just past the range.
            // A count one or more off on that side moves it too, also when
            // the phase wrapped through the range during the window.
            timer <= timer + 10'd1;
            if (return_state == ACQUIRE)
              acquire_timer <= acquire_timer + 16'd1;
            if (seen_valid && !(seen_saturated && seen_high == saturated_high))
              held_out <= 1'b0;
            if (timer == HOP_WINDOW) begin
              last_count <= window_count;
              // the phase came back, or the count is not off on the side of the saturation
              if (!held_out && (saturated_high ? window_count >= 12'd256 : window_count <= 12'd256)) begin
                state           <= return_state;
                saturated_count <= '0;
                near_count      <= '0;
                near_errors     <= '0;
                error_sum       <= '0;
              end else if (hops == 3'd4 || (saturated_high ? coarse_code == 6'd0 : coarse_code == 6'd63)) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                coarse_code  <= saturated_high ? coarse_code - 6'd1 : coarse_code + 6'd1;
                hops         <= hops + 3'd1;
                reload_mid   <= 1'b1;
                state        <= RESTART;
                div_rst      <= 1'b1;
                timer        <= '0;
                mode_request <= 1'b0;
                mode_fresh   <= tdc_mode;
                restart_next <= ACQUIRE;
              end
            end
          end

          default: begin
            lock_held <= 1'b0;
          end

        endcase
      end
    end
  end

endmodule
