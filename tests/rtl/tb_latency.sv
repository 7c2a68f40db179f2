// Counts reference cycles from a TDC code step to the first fine-code jump.

`timescale 1ps/1ps

module tb_latency;

  localparam int PERIOD = 8333;
  localparam int DONE_DELAY = 2000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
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

  deltank_logic dut (
    .clk_ref,
    .rst_n,
    .ckr           (1'b0),
    .therm,
    .preset_en     (1'b1),
    .preset_coarse (6'd20),
    .preset_fine   ({6'd32, 8'd0}),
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

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  function automatic logic [39:0] ones(input int count);
    return (count >= 40) ? '1 : (40'd1 << count) - 40'd1;
  endfunction

  function automatic int units(input logic [62:0] lines);
    units = 0;
    for (int i = 0; i < 63; i++)
      units += lines[i];
  endfunction

  // STEP AND COUNT
  // The new code is applied a few ns after edge k, as the TDC register does,
  // and the outputs are compared after each later edge. The modulator moves
  // the fine code by one unit on its own, so only a larger move counts.
  task automatic step_code(input string name, input int code);
    logic [62:0] previous;
    int          code_cycles;
    int          fine_cycles;
    int          cycle;

    previous = fine;
    $display("%s_acquiring=%0d", name, acquiring);
    code_cycles = -1;
    fine_cycles = -1;
    #(DONE_DELAY) therm = ones(code);

    for (cycle = 1; cycle <= 6; cycle++) begin
      @(posedge clk_ref);
      #1;
      if (code_cycles < 0 && tdc_code == code)
        code_cycles = cycle;
      if (fine_cycles < 0 && (units(fine) > units(previous) + 1 || units(fine) + 1 < units(previous)))
        fine_cycles = cycle;
    end

    $display("%s_code_cycles=%0d", name, code_cycles);
    $display("%s_latency_cycles=%0d", name, fine_cycles);
    $display("%s_units_before=%0d", name, units(previous));
    $display("%s_units_after=%0d", name, units(fine));
  endtask

  initial begin
    therm = ones(8);
    repeat (3) @(posedge clk_ref);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (24) @(posedge clk_ref);

    step_code("up", 18);
    #2000 therm = ones(8);
    repeat (10) @(posedge clk_ref);
    step_code("down", 2);
    $finish;
  end

endmodule
