// Wrapper that presents the loop logic to d_cosim as one input and one output vector.

`timescale 1ps/1ps

module deltank_cosim (
  input  logic [0:31]  din_0,
  input  logic [32:63] din_1,
  output logic [0:31]  dout_0,
  output logic [32:63] dout_1,
  output logic [64:84] dout_2
);

  // The Icarus shim of d_cosim keeps each port in one 32-bit word, so the
  // vectors are cut into ports of at most 32 bits. The shim joins ports in
  // order, leftmost index first, so element k of the SPICE vector is din[k].

  logic [63:0] din;
  logic [84:0] dout;

  // VECTOR JOIN
  for (genvar k = 0; k < 32; k++) begin : join_low
    assign din[k]         = din_0[k];
    assign din[k + 32]    = din_1[k + 32];
    assign dout_0[k]      = dout[k];
    assign dout_1[k + 32] = dout[k + 32];
  end

  for (genvar k = 64; k < 85; k++) begin : join_dout_high
    assign dout_2[k] = dout[k];
  end

  // PIN MAP
  // The register port is held idle, so the logic runs on its reset settings.
  deltank_logic logic_core (
    .clk_ref       (din[0]),
    .rst_n         (din[1]),
    .ckr           (din[2]),
    .preset_en     (din[3]),
    .therm         (din[43:4]),
    .preset_coarse (din[49:44]),
    .preset_fine   (din[63:50]),
    .psel          (1'b0),
    .penable       (1'b0),
    .pwrite        (1'b0),
    .paddr         (8'd0),
    .pwdata        (16'd0),
    .prdata        (),
    .pready        (),
    .coarse        (dout[5:0]),
    .fine          (dout[68:6]),
    .div_rst       (dout[69]),
    .tdc_mode      (dout[70]),
    .bias_en       (dout[71]),
    .tdc_code      (dout[77:72]),
    .acquiring     (dout[78]),
    .lock          (dout[79]),
    .cal_fail      (dout[80]),
    .state         (dout[84:81])
  );

endmodule
