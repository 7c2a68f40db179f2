// APB-style register block on clk_ref; its reset values lock the loop with no write.

`timescale 1ps/1ps

module logic_registers (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  // settings
  output logic        enable,
  output logic        preset_use,
  output logic [5:0]  target,
  output logic [7:0]  kp_mantissa,
  output logic [4:0]  kp_shift,
  output logic [7:0]  ki_mantissa,
  output logic [4:0]  ki_shift,
  output logic [15:0] acquire_timeout,
  // status
  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        acquiring,
  input  logic [2:0]  hops,
  input  logic [5:0]  coarse,
  input  logic [5:0]  fine_units,
  input  logic [5:0]  period_codes,
  input  logic [12:0] norm,
  input  logic [3:0]  gain_scale,
  input  logic        kdco_rejected,
  input  logic        kdco_done,
  input  logic [15:0] last_count
);

  // ADDRESSES
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] TARGET  = 8'h04;
  localparam logic [7:0] KP      = 8'h08;
  localparam logic [7:0] KI      = 8'h0C;
  localparam logic [7:0] TIMEOUT = 8'h10;
  localparam logic [7:0] STATUS  = 8'h20;
  localparam logic [7:0] CODES   = 8'h24;
  localparam logic [7:0] PERIOD  = 8'h28;
  localparam logic [7:0] NORM    = 8'h2C;
  localparam logic [7:0] KDCO    = 8'h30;
  localparam logic [7:0] COUNT   = 8'h34;

  logic write;
  logic read;
  logic [15:0] read_value;

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;
  assign read   = psel && !penable && !pwrite;

  // SETTINGS
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b1;
      preset_use      <= 1'b1;
      target          <= 6'd8;
      kp_mantissa     <= 8'd116;
      kp_shift        <= 5'd10;
      ki_mantissa     <= 8'd130;
      ki_shift        <= 5'd9;
      acquire_timeout <= 16'd1024;
    end else if (write) begin
      case (paddr)
        CONTROL: {preset_use, enable} <= pwdata[1:0];
        TARGET:  target <= pwdata[5:0];
        KP:      {kp_shift, kp_mantissa} <= pwdata[12:0];
        KI:      {ki_shift, ki_mantissa} <= pwdata[12:0];
        TIMEOUT: acquire_timeout <= pwdata;
        default: ;
      endcase
    end
  end

  // READ-BACK
  // The data is registered in the setup phase and held through the access phase.
  always_comb begin
    case (paddr)
      CONTROL: read_value = {14'b0, preset_use, enable};
      TARGET:  read_value = {10'b0, target};
      KP:      read_value = {3'b0, kp_shift, kp_mantissa};
      KI:      read_value = {3'b0, ki_shift, ki_mantissa};
      TIMEOUT: read_value = acquire_timeout;
      STATUS:  read_value = {6'b0, hops, acquiring, cal_fail, lock, state};
      CODES:   read_value = {2'b0, fine_units, 2'b0, coarse};
      PERIOD:  read_value = {10'b0, period_codes};
      NORM:    read_value = {3'b0, norm};
      KDCO:    read_value = {10'b0, kdco_done, kdco_rejected, gain_scale};
      COUNT:   read_value = last_count;
      default: read_value = '0;
    endcase
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      prdata <= '0;
    else if (read)
      prdata <= read_value;
  end

endmodule
