// Checks the wrapper's outputs for unknown bits in and after reset.

`timescale 1ps/1ps

module tb_reset;

  localparam int PERIOD = 8333;

  logic [0:77] din;    // indices as in the SPICE vectors
  logic [0:78] dout;
  int          unknown_bits = 0;
  int          wrong_values = 0;
  logic        clk_ref = 1'b0;

  deltank_cosim dut (
    .din_0  (din[0:31]),
    .din_1  (din[32:63]),
    .din_2  (din[64:77]),
    .dout_0 (dout[0:31]),
    .dout_1 (dout[32:63]),
    .dout_2 (dout[64:78])
  );

  always #(PERIOD / 2) begin
    clk_ref = ~clk_ref;
    din[0] = clk_ref;
  end

  task automatic check(input string phase);
    for (int k = 0; k < 79; k++)
      if (dout[k] !== 1'b0 && dout[k] !== 1'b1) begin
        if (unknown_bits < 10)
          $display("unknown %s dout[%0d]", phase, k);
        unknown_bits++;
      end
  endtask

  task automatic set_therm(input int code);
    for (int j = 0; j < 64; j++)
      din[2 + j] = (j < code);
  endtask

  function automatic int field(input int low, input int width);
    field = 0;
    for (int j = 0; j < width; j++)
      field += int'(dout[low + j]) << j;
  endfunction

  initial begin
    din[0] = 1'b0;
    din[1] = 1'b0;
    set_therm(16);
    for (int j = 0; j < 6; j++) begin
      din[66 + j] = 6'd41 >> j & 1;
      din[72 + j] = 6'd9 >> j & 1;
    end

    // BEFORE THE FIRST EDGE
    // The code registers load their presets on clock edges only, so this
    // check must see unknown bits. It proves that the check can fail.
    if ($test$plusargs("before_clock")) begin
      #1 check("before_clock");
      $display("unknown_bits=%0d", unknown_bits);
      $finish;
    end

    // IN RESET
    repeat (2) @(posedge clk_ref);
    #1 check("reset");
    if (field(0, 6) != 41 || field(6, 32) != 32'h1ff || field(38, 31) != 0
        || dout[69] !== 1'b1 || dout[70] !== 1'b0 || dout[71] !== 1'b1) begin
      wrong_values++;
      $display("wrong reset outputs %b", dout);
    end

    // AFTER RELEASE
    #(PERIOD / 3) din[1] = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge clk_ref);
      #(PERIOD / 4) set_therm(cycle % 40);
      check("run");
    end

    $display("unknown_bits=%0d", unknown_bits);
    $display("wrong_values=%0d", wrong_values);
    $finish;
  end

endmodule
