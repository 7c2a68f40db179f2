// Port list with the input vector renamed, which the settling bench cannot map.

module deltank_cosim (
  input  logic [0:63]  data_in,
  output logic [0:31]  dout_0,
  output logic [32:63] dout_1,
  output logic [64:84] dout_2
);
endmodule
