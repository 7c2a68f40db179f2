// Replays a TDC code sequence and prints the outputs and filter state after every edge.

`timescale 1ps/1ps

module tb_trace;

  localparam int PERIOD = 8333;
  localparam int DONE_DELAY = 2000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [39:0] therm;
  logic [13:0] preset_fine;
  logic [5:0]  coarse;
  logic [62:0] fine;
  logic        div_rst;
  logic        tdc_mode;
  logic        bias_en;
  logic [5:0]  tdc_code;
  logic        acquiring;
  string       codes_file;
  int          handle;
  int          code;
  int          preset;

  deltank_logic dut (
    .clk_ref,
    .rst_n,
    .therm,
    .preset_coarse (6'd20),
    .preset_fine,
    .coarse,
    .fine,
    .div_rst,
    .tdc_mode,
    .bias_en,
    .tdc_code,
    .acquiring
  );

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  function automatic logic [39:0] ones(input int count);
    return (count >= 40) ? '1 : (40'd1 << count) - 40'd1;
  endfunction

  initial begin
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("preset=%d", preset))
      $fatal(1, "usage: +codes=FILE +preset=N, N in fine units times 256");
    handle = $fopen(codes_file, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", codes_file);

    preset_fine = 14'(preset);
    therm = ones(8);
    repeat (3) @(posedge clk_ref);
    #(PERIOD / 4) rst_n = 1'b1;

    // FIRST ACTIVE EDGE
    wait (dut.track === 1'b1);

    // REPLAY
    while ($fscanf(handle, "%d", code) == 1) begin
      #(DONE_DELAY) therm = ones(code);
      @(posedge clk_ref);
      #1 $display("%0d %h %0d %0d %0d %0d", tdc_code, fine, acquiring, dut.filter.integrator,
                  dut.filter.proportional, dut.filter.integral_step);
    end

    $fclose(handle);
    $finish;
  end

endmodule
