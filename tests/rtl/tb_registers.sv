// Reads and writes the register port and prints what it reads back.

`timescale 1ps/1ps

module tb_registers;

  localparam int PERIOD = 8333;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready;
  logic [15:0] value;

  deltank_logic dut (
    .clk_ref,
    .rst_n,
    .ckr           (1'b0),
    .therm         (40'hFF),
    .preset_en     (1'b1),
    .preset_coarse (6'd27),
    .preset_fine   ({6'd30, 8'd0}),
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .coarse        (),
    .fine          (),
    .div_rst       (),
    .tdc_mode      (),
    .bias_en       (),
    .tdc_code      (),
    .acquiring     (),
    .lock          (),
    .cal_fail      (),
    .state         ()
  );

  always #(PERIOD / 2) clk_ref = ~clk_ref;

  // TRANSFERS
  // Setup phase on one edge, access phase on the next, inputs moved a quarter
  // period after each edge.
  task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
    @(posedge clk_ref) #(PERIOD / 4);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge clk_ref) #(PERIOD / 4);
    penable = 1'b1;
    @(posedge clk_ref) #(PERIOD / 4);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [15:0] data);
    @(posedge clk_ref) #(PERIOD / 4);
    psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(posedge clk_ref) #(PERIOD / 4);
    penable = 1'b1;
    data = prdata;
    @(posedge clk_ref) #(PERIOD / 4);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic show(input string name, input logic [7:0] address);
    apb_read(address, value);
    $display("%s=%0d", name, value);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #(PERIOD) $display("reset_prdata=%0d", prdata);
    $display("reset_pready=%0d", pready);
    #(PERIOD) rst_n = 1'b1;

    // RESET VALUES
    show("control", 8'h00);
    show("target", 8'h04);
    show("kp", 8'h08);
    show("ki", 8'h0C);
    show("timeout", 8'h10);
    show("codes", 8'h24);
    show("period", 8'h28);
    show("norm", 8'h2C);
    show("unused", 8'h40);

    // WRITES
    apb_write(8'h08, {3'b0, 5'd9, 8'd200});
    apb_write(8'h10, 16'd3000);
    apb_write(8'h28, 16'd17);            // read only
    apb_write(8'h14, 16'd2);             // no register
    show("kp_written", 8'h08);
    show("timeout_written", 8'h10);
    show("period_after_write", 8'h28);
    show("unused_written", 8'h14);
    repeat (45) @(posedge clk_ref);
    $display("kp_gain=%0d", dut.kp_gain);

    // DISABLE
    apb_write(8'h00, 16'd2);
    repeat (2) @(posedge clk_ref);
    show("status_disabled", 8'h20);
    $display("bias_en_disabled=%0d", dut.bias_en);
    $finish;
  end

endmodule
