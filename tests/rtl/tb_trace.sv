// Replays TDC codes and ckr edge counts, one line a reference period, and prints the outputs after every edge.

`timescale 1ps/1ps

module tb_trace;

  localparam int PERIOD = 8333;
  localparam int DONE_DELAY = 2000;
  localparam int CKR_START = 1000;      // ckr edges stay clear of the clk_ref edges
  localparam int CKR_SPAN = 6000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        ckr = 1'b0;
  logic        preset_en;
  logic [5:0]  preset_coarse;
  logic [13:0] preset_fine;
  logic [39:0] therm;
  logic [5:0]  coarse;
  logic [62:0] fine;
  logic        div_rst;
  logic        tdc_mode;
  logic        bias_en;
  logic [5:0]  tdc_code;
  logic        acquiring;
  logic        lock;
  logic        cal_fail;
  logic [3:0]  state;
  string       stimulus_file;
  int          handle;
  int          code;
  int          edges;
  int          active;
  int          preset;
  int          coarse_preset;

  deltank_logic dut (
    .clk_ref,
    .rst_n,
    .ckr,
    .therm,
    .preset_en,
    .preset_coarse,
    .preset_fine,
    .psel          (1'b0),
    .penable       (1'b0),
    .pwrite        (1'b0),
    .paddr         (8'd0),
    .pwdata        (16'd0),
    .prdata        (),
    .pready        (),
    .coarse,
    .fine,
    .div_rst,
    .tdc_mode,
    .bias_en,
    .tdc_code,
    .acquiring,
    .lock,
    .cal_fail,
    .state
  );

  function automatic logic [39:0] ones(input int count);
    return (count >= 40) ? '1 : (40'd1 << count) - 40'd1;
  endfunction

  function automatic int units(input logic [62:0] lines);
    units = 0;
    for (int i = 0; i < 63; i++)
      units += lines[i];
  endfunction

  // ONE REFERENCE PERIOD
  // Starts just after a rising edge and ends just after the next one, which
  // is left out while the reference is stopped.
  task automatic period(input int next_code, input int ckr_edges, input int running);
    int spacing;
    int elapsed;
    spacing = (ckr_edges > 0) ? CKR_SPAN / ckr_edges : 0;
    fork
      begin
        #(DONE_DELAY - 1) therm = ones(next_code);
      end
      begin
        #(PERIOD / 2 - 1) clk_ref = 1'b0;
      end
      begin
        #(CKR_START - 1);
        for (int j = 0; j < ckr_edges; j++) begin
          ckr = 1'b1;
          #(spacing / 2) ckr = 1'b0;
          #(spacing - spacing / 2);
        end
      end
    join
    elapsed = CKR_START - 1 + ckr_edges * spacing;
    #(PERIOD - 1 - elapsed);
    if (running)
      clk_ref = 1'b1;
    #1;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("preset=%d", preset)
        || !$value$plusargs("coarse=%d", coarse_preset))
      $fatal(1, "usage: +stimulus=FILE +preset=N +coarse=N, N < 0 for the cold start");
    handle = $fopen(stimulus_file, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", stimulus_file);

    preset_en     = preset >= 0;
    preset_fine   = 14'(preset < 0 ? 0 : preset);
    preset_coarse = 6'(coarse_preset < 0 ? 0 : coarse_preset);
    therm = ones(8);

    // RESET
    // A falling rst_n, not an initial 0, so the ckr-domain flops see their reset.
    #1 rst_n = 1'b0;
    repeat (3) begin
      #(PERIOD / 2) clk_ref = 1'b1;
      #(PERIOD / 2) clk_ref = 1'b0;
    end
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 4);

    // REPLAY
    // Line n holds the code the TDC register shows at edge n, the ckr edges
    // before edge n and whether edge n happens at all.
    while ($fscanf(handle, "%d %d %d", code, edges, active) == 3) begin
      period(code, edges, active);
      $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", coarse, units(fine), div_rst, tdc_mode, bias_en,
               tdc_code, acquiring, lock, cal_fail, state);
    end

    $fclose(handle);
    $finish;
  end

endmodule
