// Wrapper that presents the loop logic to d_cosim as one input and one output vector.

`timescale 1ps/1ps

module deltank_cosim (
  input  logic [0:31]  din_0,
  input  logic [32:61] din_1,
  output logic [0:31]  dout_0,
  output logic [32:63] dout_1,
  output logic [64:78] dout_2
);

  // The Icarus shim of d_cosim keeps each port in one 32-bit word, so the
  // vectors are cut into ports of at most 32 bits. The shim joins ports in
  // order, leftmost index first, so element k of the SPICE vector is din[k].

  logic [61:0] din;
  logic [78:0] dout;

  // VECTOR JOIN
  for (genvar k = 0; k < 32; k++) begin : join_low
    assign din[k]         = din_0[k];
    assign dout_0[k]      = dout[k];
    assign dout_1[k + 32] = dout[k + 32];
  end

  for (genvar k = 32; k < 62; k++) begin : join_din_high
    assign din[k] = din_1[k];
  end

  for (genvar k = 64; k < 79; k++) begin : join_dout_high
    assign dout_2[k] = dout[k];
  end

  // PIN MAP
  deltank_logic logic_core (
    .clk_ref       (din[0]),
    .rst_n         (din[1]),
    .therm         (din[41:2]),
    .preset_coarse (din[47:42]),
    .preset_fine   (din[61:48]),
    .coarse        (dout[5:0]),
    .fine          (dout[68:6]),
    .div_rst       (dout[69]),
    .tdc_mode      (dout[70]),
    .bias_en       (dout[71]),
    .tdc_code      (dout[77:72]),
    .acquiring     (dout[78])
  );

endmodule
