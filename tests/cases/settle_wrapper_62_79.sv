// Port list of the loop logic's co-simulation wrapper with 62 input and 79 output bits.

module deltank_cosim (
  input  logic [0:31]  din_0,
  input  logic [32:61] din_1,
  output logic [0:31]  dout_0,
  output logic [32:63] dout_1,
  output logic [64:78] dout_2
);
endmodule
