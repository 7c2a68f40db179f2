// Count of ckr rising edges, carried to clk_ref in Gray code.

`timescale 1ps/1ps

module frequency_counter (
  input  logic        clk_ref,
  input  logic        ckr,
  input  logic        rst_n,
  output logic [11:0] count      // ckr edges up to three clk_ref edges ago
);

  logic [11:0] ckr_binary;
  logic [11:0] ckr_gray;
  logic [11:0] sync_first;
  logic [11:0] sync_second;
  logic [11:0] binary_next;

  // CKR DOMAIN
  assign binary_next = ckr_binary + 12'd1;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      ckr_binary <= '0;
      ckr_gray   <= '0;
    end else begin
      ckr_binary <= binary_next;
      ckr_gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // CROSSING
  // Only one bit of ckr_gray moves on each ckr edge, so a synchroniser flop
  // that resolves either way still reads a count next to the true one.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= ckr_gray;
      sync_second <= sync_first;
    end
  end

  // GRAY DECODE
  // A prefix of XORs, four levels deep, and one more register, so the
  // decode does not share a cycle with the sequencer's arithmetic. Twelve bits
  // cover the longest count window, and only differences are used.
  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] value;
    value = gray;
    value = value ^ (value >> 1);
    value = value ^ (value >> 2);
    value = value ^ (value >> 4);
    value = value ^ (value >> 8);
    gray_to_binary = value;
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= gray_to_binary(sync_second);
  end

endmodule
