// Checks the wrapper's outputs for unknown bits and values in and after reset.

`timescale 1ps/1ps

module tb_reset;

  localparam int PERIOD = 8333;
  localparam int CKR_PERIOD = 8197;

  logic [0:63] din;    // indices as in the SPICE vectors
  logic [0:84] dout;
  int          unknown_bits = 0;
  int          wrong_values = 0;
  logic        clk_ref = 1'b0;
  logic        clock_on = 1'b0;
  logic        ckr_on = 1'b0;

  deltank_cosim dut (
    .din_0  (din[0:31]),
    .din_1  (din[32:63]),
    .dout_0 (dout[0:31]),
    .dout_1 (dout[32:63]),
    .dout_2 (dout[64:84])
  );

  always #(PERIOD / 2) begin
    clk_ref = clock_on ? ~clk_ref : 1'b0;
    din[0] = clk_ref;
  end

  always #(CKR_PERIOD / 2) din[2] = ckr_on ? ~din[2] : 1'b0;

  task automatic check(input string phase);
    for (int k = 0; k < 85; k++)
      if (dout[k] !== 1'b0 && dout[k] !== 1'b1) begin
        if (unknown_bits < 10)
          $display("unknown %s dout[%0d]", phase, k);
        unknown_bits++;
      end
  endtask

  task automatic set_therm(input int code);
    for (int j = 0; j < 40; j++)
      din[4 + j] = (j < code);
  endtask

  function automatic int field(input int low, input int width);
    field = 0;
    for (int j = 0; j < width; j++)
      field += int'(dout[low + j]) << j;
  endfunction

  // coarse, fine units and tdc_code as given, the rest at their reset values
  task automatic expect_outputs(input string phase, input int coarse, input int fine_units,
                                input int code);
    logic wrong;
    wrong = field(0, 6) != coarse || field(72, 6) != code
            || dout[69] !== 1'b1 || dout[70] !== 1'b0 || dout[71] !== 1'b1
            || dout[78] !== 1'b0 || dout[79] !== 1'b0 || dout[80] !== 1'b0
            || field(81, 4) != 0;
    for (int i = 0; i < 63; i++)
      wrong |= dout[6 + i] !== (i < fine_units);
    if (wrong) begin
      wrong_values++;
      $display("wrong %s outputs %b", phase, dout);
    end
  endtask

  initial begin
    din[0] = 1'b0;
    din[1] = 1'b1;
    din[2] = 1'b0;
    din[3] = 1'b1;
    set_therm(13);
    for (int j = 0; j < 6; j++)
      din[44 + j] = 6'd41 >> j & 1;
    for (int j = 0; j < 14; j++)
      din[50 + j] = 14'h0980 >> j & 1;    // 9.5 units

    // NO RESET
    // With rst_n never asserted the registers stay unknown, which proves that
    // the check can fail.
    if ($test$plusargs("no_reset")) begin
      #1 check("no_reset");
      $display("unknown_bits=%0d", unknown_bits);
      $finish;
    end

    // RESET WITH THE CLOCKS STOPPED
    // The bank shows the coarse preset pins in reset while preset_en is high,
    // so the coarse register's reset value is seen only with it low.
    #1 din[1] = 1'b0;
    #1 check("stopped_clock");
    expect_outputs("stopped_clock", 41, 32, 8);
    din[3] = 1'b0;
    #1 check("stopped_clock_cold");
    expect_outputs("stopped_clock_cold", 32, 32, 8);
    din[3] = 1'b1;

    // RESET WITH THE CLOCKS RUNNING
    clock_on = 1'b1;
    ckr_on = 1'b1;
    repeat (2) @(posedge clk_ref);
    #1 check("reset");
    expect_outputs("reset", 41, 32, 8);
    din[3] = 1'b0;
    #1 check("reset_cold");
    expect_outputs("reset_cold", 32, 32, 8);
    din[3] = 1'b1;

    // RELEASE WITH THE CLOCKS STOPPED
    clock_on = 1'b0;
    ckr_on = 1'b0;
    #(2 * PERIOD) din[1] = 1'b1;
    #1 check("released");
    expect_outputs("released", 41, 32, 8);
    din[3] = 1'b0;
    #1 check("released_cold");
    expect_outputs("released_cold", 32, 32, 8);
    din[3] = 1'b1;

    // FIRST EDGES
    // The coarse register takes the preset on the first edge, so the bank
    // holds it. The fine preset is loaded into the integrator on the second
    // and reaches the lines on the third, the edge that releases the divider.
    clock_on = 1'b1;
    @(posedge clk_ref);
    #1 check("first_edge");
    expect_outputs("first_edge", 41, 32, 8);
    repeat (2) @(posedge clk_ref);
    #1 check("third_edge");
    begin
      logic wrong;
      wrong = dout[69] !== 1'b0 || field(0, 6) != 41;
      for (int i = 0; i < 63; i++)
        wrong |= dout[6 + i] !== (i < 9);
      if (wrong) begin
        wrong_values++;
        $display("wrong third_edge outputs %b", dout);
      end
    end

    // RUN
    ckr_on = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge clk_ref);
      #(PERIOD / 4) set_therm(cycle % 41);
      check("run");
    end

    $display("unknown_bits=%0d", unknown_bits);
    $display("wrong_values=%0d", wrong_values);
    $finish;
  end

endmodule
